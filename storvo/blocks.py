"""Block figures for the error model: VCM, the loaded OTA responses and their pole-zero fits, the DAC delay
and the comparator's reset kick on the second integrator."""

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from storvo import bench, measure

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

START_HZ = 100.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 20
CAPACITANCE_HZ = 1e6

DELAY_STEP = 200e-12     # the delays move by under 1 ps from the skew bench's 50 ps, at a third of the cost

# RESET KICK
KICK_OUTPUT = 0.25       # V, differential, held at the second integrator's output
KICK_LEAK_RATIO = 0.1    # input over output at DC with 1 Mohm across each C2 and R2 of 100 kohm
KICK_CYCLES = 4
RESET_WINDOW = 10e-9     # after the falling edge, within which the second OTA recovers

MAX_ERROR_DB = 1.0
MAX_ERROR_DEG = 5.0
SHAPES = ((1, 0), (2, 0), (2, 1), (3, 0), (3, 1), (3, 2), (4, 1), (4, 2))  # (poles, zeros), simplest first


@dataclass(frozen=True)
class Amplifier:
    """An OTA's differential gain (outp - outn) / (inp - inn), positive at DC, as real poles and zeros.

    A(s) = gain * prod(1 + s / (2 pi z)) / prod(1 + s / (2 pi p)). A negative zero lies in the right
    half-plane. The OTA is non-inverting in this convention, and each integrator makes it inverting by
    returning OUTP to INN through its capacitor."""

    gain: float
    poles_hz: tuple
    zeros_hz: tuple
    input_capacitance: float  # F per side, at 1 MHz
    fit_error_db: float
    fit_error_deg: float

    def response(self, frequency):
        return transfer(frequency, self.gain, self.poles_hz, self.zeros_hz)

    def unity_gain_hz(self):
        frequency = np.geomspace(START_HZ, STOP_HZ, 4001)
        return unity_gain(frequency, np.abs(self.response(frequency)))


@dataclass(frozen=True)
class DacTiming:
    rise_s: float  # falling clock edge to the DAC step after a +1 decision
    fall_s: float  # the same after a -1 decision


# DECKS

def printed(log, name):
    """The value that an ngspice print left in the log as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} printed values in the log where one belongs")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name}: garbled value {found[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: value is {found[0]}")
    return value


def bench_deck(name, header, netlist, values, control=()):
    """benches/NAME.sp at this corner, with some of its parameters set and more control lines.

    A parameter set to None is dropped, so the header's value holds. The deck's own includes are
    made absolute, because the run folder is elsewhere."""
    path = BENCHES / f"{name}.sp"
    title, *body = path.read_text().splitlines()
    lines, found = [title, f'.include "{header}"', f'.include "{netlist}"'], set()
    for line in body:
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            found.add(match.group(1))
            value = values[match.group(1)]
            if value is not None:
                lines.append(f".param {match.group(1)}={float(value):.12g}")
            continue
        if line.startswith(".include "):
            line = f'.include "{BENCHES / line.split(None, 1)[1].strip(chr(34))}"'
        if line.strip() == ".endc":
            lines.extend(control)
            found.add(".endc")
        lines.append(line)
    missing = (set(values) | ({".endc"} if control else set())) - found
    if missing:
        raise ValueError(f"{path} has no {', '.join(sorted(missing))} line")
    return "\n".join(lines) + "\n"


def load_lines(stage):
    """What the OTA drives in the modulator besides its own integrator."""
    if stage == 1:
        return [
            "* SECOND INTEGRATOR INPUT",
            "xr2p outp ref 0 rppd w=0.5u l=196.8u b=0 m=1",
            "xr2n outn ref 0 rppd w=0.5u l=196.8u b=0 m=1",
        ]
    return [
        "* DECIDED COMPARATOR",
        "* The comparator loads the outputs hardest once it has decided, so the clock is held high and a",
        "* pull-down on setb tips the latch off its metastable operating point.",
        "vclk clk 0 {vdd}",
        "xcmp vdd 0 outp outn clk q qb cmp",
        "rpick xcmp.setb 0 1k",
    ]


def supply_lines(mode):
    return [
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        f"vmode mode 0 {{{mode}*vdd}}",
        "ibias vdd ibias 10u",
        "rbias vdd ibias 10meg",
        "xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias",
        "evcm ref 0 vcm 0 1",
    ]


def ota_deck(stage, mode, header, netlist, output):
    """One OTA in its own integrator, opened by returning the summing nodes to VCM.

    The inputs are held at VCM by differential feedback through 1 GH, which is open at every swept
    frequency. The resonator's far end returns to VCM as well, as it does at the first summing nodes."""
    speed = "fast" if mode else "slow"
    ports = f"vdd 0 mode vbp{stage} vbp{stage}s vbpo{stage} ref ref ref ref outp outn ref ref gatep gaten"
    if stage == 2:
        ports += " ref ref"
    return "\n".join([
        f"* Storvo OTA {stage} open-loop response in its integrator, {speed} mode",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/integ{stage}.spice"',
        "",
        *supply_lines(mode),
        "",
        "* DRIVE",
        "vsp sp ref dc 0 ac 0.5",
        "vsn sn ref dc 0 ac 0.5 180",
        "rsp sp inp 100k",
        "rsn sn inn 100k",
        "rhp inp ref 100k",
        "rhn inn ref 100k",
        "efbp fbp ref outn outp 0.5",
        "efbn fbn ref outp outn 0.5",
        "lfbp fbp inp 1e9",
        "lfbn fbn inn 1e9",
        "vmeterp inp gatep 0",
        "vmetern inn gaten 0",
        "",
        "* INTEGRATOR",
        f"xint {ports} integ{stage}",
        "",
        *load_lines(stage),
        "",
        ".control",
        "save v(outp) v(outn) v(gatep) v(gaten) i(vmeterp)",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))",
        "let gain_re = real(gain)",
        "let gain_im = imag(gain)",
        "let admittance_im = imag(i(vmeterp)/v(gatep))",
        f"wrdata {output} gain_re gain_im admittance_im",
        ".endc",
        ".end",
        "",
    ])


def kick_deck(mode, header, netlist, output):
    """The second integrator, closed, held at a DC differential output and loaded by the clocked
    comparator and its DAC driver, which does not feed back. A 1 Mohm leak across each C2 sets the
    operating point. Its pole sits 150 times below the fast clock, and at the clock C2 has a 150th
    of its impedance."""
    speed = "fast" if mode else "slow"
    period = bench.clock_period(mode)
    level = KICK_OUTPUT * KICK_LEAK_RATIO
    return "\n".join([
        f"* Storvo comparator reset kick on the second integrator, {speed} mode",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/integ2.spice"',
        "",
        *supply_lines(mode),
        "",
        "* INTEGRATOR",
        f"vinp inp ref {-level / 2:.6g}",
        f"vinn inn ref {level / 2:.6g}",
        "xint vdd 0 mode vbp2 vbp2s vbpo2 inp inn ref ref outp outn sump sumn sump sumn ref ref integ2",
        "rleakp sumn xint.zp 1meg",
        "rleakn sump xint.zn 1meg",
        "",
        "* COMPARATOR AND DAC DRIVER",
        f"vclk clk_src 0 pulse(0 {{vdd}} {period / 2:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})",
        "rclk clk_src clk 100",
        "xcmp vdd 0 outp outn clk q qb cmp",
        "vrefp vrefp ref 0.3",
        "vrefn vrefn ref -0.3",
        "xdrv vrefp vrefn vdd 0 q qb dp dn bs dacdrv",
        "rdp dp ref 100k",
        "rdn dn ref 100k",
        "cbs bs 0 10f",
        "",
        f".param trise={period / 2:.6g} tclk={period:.6g}",
        f'.include "{BENCHES}/breakpoints.inc"',
        ".option reltol=5e-5",
        "",
        ".control",
        "save v(outp) v(outn)",
        f"tran {period / 200:.6g} {KICK_CYCLES * period + 2 * RESET_WINDOW:.6g} 0 {period / 200:.6g}",
        "let v2 = v(outp) - v(outn)",
        "set numdgt=15",
        f"wrdata {output} v2",
        ".endc",
        ".end",
        "",
    ])


def read_kick(path, mode):
    """Largest differential output in the RESET_WINDOW after each falling edge over that just before
    it, less 1, the median over the last cycles of the run."""
    period = bench.clock_period(mode)
    time, (v2,) = measure.read_wrdata(path, columns=1)
    falls = np.arange(2, KICK_CYCLES + 1) * period + 0.5e-9      # mid-edge, the deck's clock falls over 1 ns
    if time[-1] < falls[-1] + RESET_WINDOW:
        raise ValueError(f"{path}: run cut short at {time[-1]:.4g} s")
    before = np.interp(falls - 1e-9, time, v2)
    if not np.all(np.abs(before) > 0.5 * KICK_OUTPUT):
        raise ValueError(f"{path}: the output sits at {before.min():.3g} V to {before.max():.3g} V, "
                         f"not near {KICK_OUTPUT} V")
    after = np.array([np.abs(v2[(time >= fall) & (time <= fall + RESET_WINDOW)]).max() for fall in falls])
    return float(np.median(after / np.abs(before))) - 1


# BLOCK RUNS

def common_mode(folder, header, netlist, mode):
    """The VCM pin of the bias cell at this corner, in volts, from benches/bias_dc.sp."""
    deck = bench_deck("bias_dc", header, netlist, {"vdd": None, "mode": mode})
    return printed(bench.run_deck(folder, f"vcm_mode{mode}", deck), "vcm_v")


def frequencies():
    count = round(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1
    return np.geomspace(START_HZ, STOP_HZ, count)


def read_response(path):
    """Frequency, complex gain and input capacitance per side from the wrdata file of ota_deck."""
    frequency, (gain_re, gain_im, admittance_im) = measure.read_wrdata(path, columns=3)
    expected = frequencies()
    if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-6):
        raise ValueError(f"{path}: {frequency.size} points off the sweep of {expected.size} from "
                         f"{START_HZ:g} Hz to {STOP_HZ:g} Hz")

    index = int(np.argmin(abs(frequency - CAPACITANCE_HZ)))
    capacitance = admittance_im[index] / (2 * math.pi * frequency[index])
    if not capacitance > 0:
        raise ValueError(f"{path}: input capacitance {capacitance:.3g} F at 1 MHz is not positive")
    return frequency, gain_re + 1j * gain_im, capacitance


def ota_response(folder, stage, mode, header, netlist):
    """The loaded OTA's frequency (Hz), complex gain (outp - outn) / (inp - inn) and input capacitance per side."""
    if stage not in (1, 2) or mode not in (0, 1):
        raise ValueError(f"stage must be 1 or 2 and mode 0 or 1, not {stage} and {mode}")
    name = f"ota{stage}_mode{mode}"
    bench.run_deck(folder, name, ota_deck(stage, mode, header, netlist, f"{name}.txt"))
    return read_response(Path(folder) / f"{name}.txt")


def reset_kick(folder, header, netlist, mode):
    """How far the comparator's reset lifts the second integrator's differential output, as a fraction."""
    name = f"kick_mode{mode}"
    bench.run_deck(folder, name, kick_deck(mode, header, netlist, f"{name}.txt"))
    return read_kick(Path(folder) / f"{name}.txt", mode)


def dac_delay(folder, header, netlist, vdd, vcm):
    """Falling clock edge to the DAC step after each decision, from benches/dac_skew.sp.

    Each delay is the mean of the two steps that the deck takes that way. The deck's own skew must
    equal their difference, or the run is refused."""
    control = [
        "let rise_s = (up2 - fall2 + up4 - fall4)/2",
        "let fall_s = (down3 - fall3 + down5 - fall5)/2",
        "print rise_s",
        "print fall_s",
    ]
    deck = bench_deck("dac_skew", header, netlist, {"vdd": vdd, "vcm": vcm, "tmax": DELAY_STEP}, control)
    log = bench.run_deck(folder, "dac_delay", deck)
    timing = DacTiming(printed(log, "rise_s"), printed(log, "fall_s"))
    skew = printed(log, "dac_skew_ps")
    if not abs(1e12 * (timing.rise_s - timing.fall_s) - skew) < 1e-3 * max(1.0, abs(skew)):
        raise ValueError(f"DAC delays {timing} disagree with the printed skew of {skew} ps")
    for delay in (timing.rise_s, timing.fall_s):
        if not 0 < delay < bench.clock_period(1) / 2:
            raise ValueError(f"DAC delay {delay:.4g} s lies outside half a clock period")
    return timing


# POLE-ZERO FIT

def transfer(frequency, gain, poles_hz, zeros_hz):
    jf = 1j * np.asarray(frequency, dtype=float)
    response = np.full(jf.shape, complex(gain))
    for zero in zeros_hz:
        response = response * (1 + jf / zero)
    for pole in poles_hz:
        response = response / (1 + jf / pole)
    return response


def unity_gain(frequency, magnitude):
    """The first frequency where the magnitude falls through 1, interpolated on log scales."""
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError(f"the gain does not fall through 1 between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def misfit(frequency, gain, model):
    """Magnitude error in dB and phase error in degrees of a model against the measured gain."""
    ratio = model / gain
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def fit_shape(frequency, gain, poles, starts):
    """The least-squares fit from the start that ends with the smallest largest misfit.

    Parameters are the log of the gain and of each corner frequency, and each zero keeps the sign of
    its start, so every pole stays real and in the left half-plane."""
    best = None
    for start, signs in starts:
        def residual(x):
            with np.errstate(all="ignore"):
                model = transfer(frequency, np.exp(x[0]), np.exp(x[1:1 + poles]), signs * np.exp(x[1 + poles:]))
                error_db, error_deg = misfit(frequency, gain, model)
            error = np.concatenate([error_db / MAX_ERROR_DB, error_deg / MAX_ERROR_DEG])
            return np.nan_to_num(error, nan=1e6, posinf=1e6, neginf=-1e6)

        result = least_squares(residual, np.log(start), method="lm", max_nfev=50 * start.size)
        worst = float(np.abs(result.fun).max())
        if np.all(np.isfinite(result.x)) and (best is None or worst < best[0]):
            best = (worst, result.x, signs)
    return best


def shape_starts(shape, fits, dc, dominant, grid):
    """Starts for one shape: a fresh grid where it has few corners, and each simpler fit with one corner added."""
    poles, zeros = shape
    starts = []
    if poles - 1 + zeros <= 2:
        for corners in itertools.product(grid, repeat=poles - 1 + zeros):
            for signs in itertools.product((1.0, -1.0), repeat=zeros):
                starts.append((np.array([dc, dominant, *corners]), np.array(signs)))
    for (fewer_poles, fewer_zeros), (_, x, signs) in fits.items():
        values = np.exp(x)
        for corner in grid:
            if (fewer_poles + 1, fewer_zeros) == shape:
                grown = np.concatenate([values[:1 + fewer_poles], [corner], values[1 + fewer_poles:]])
                starts.append((grown, signs))
            if (fewer_poles, fewer_zeros + 1) == shape:
                for sign in (1.0, -1.0):
                    starts.append((np.append(values, corner), np.append(signs, sign)))
    return starts


def fit_amplifier(frequency, gain, input_capacitance):
    """The OTA's gain as the fewest real poles and zeros that meet 1 dB and 5 degrees, from the first point
    up to twice the unity-gain frequency. The fit is least squares on both misfits, each over its bound."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 10:
        raise ValueError("frequency and gain must be matching 1-D arrays of 10 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase and every value must be finite")
    if not (math.isfinite(input_capacitance) and input_capacitance > 0):
        raise ValueError(f"input capacitance {input_capacitance} is not a positive number")
    if gain[0].real <= 0:
        raise ValueError(f"gain at {frequency[0]:g} Hz is {gain[0]:.4g}, inverting where a positive gain belongs")

    # FITTED SPAN
    crossing = unity_gain(frequency, np.abs(gain))
    if 2 * crossing > frequency[-1]:
        raise ValueError(f"the sweep ends at {frequency[-1]:g} Hz, below twice the unity-gain frequency "
                         f"{crossing:.4g} Hz")
    span = frequency <= 2 * crossing
    frequency, gain = frequency[span], gain[span]

    # SHAPES, SIMPLEST FIRST
    dc = abs(gain[0])
    below = np.nonzero(np.abs(gain) < dc / math.sqrt(2))[0]
    dominant = frequency[below[0]] if below.size else crossing / dc
    grid = crossing * np.array([0.3, 1.0, 3.0, 10.0])
    fits = {}
    for shape in SHAPES:
        best = fit_shape(frequency, gain, shape[0], shape_starts(shape, fits, dc, dominant, grid))
        if best is None:
            continue
        fits[shape] = best
        _, x, signs = best
        gain_fit = math.exp(x[0])
        pole_hz = tuple(sorted(float(p) for p in np.exp(x[1:1 + shape[0]])))
        zero_hz = tuple(sorted(float(z) for z in signs * np.exp(x[1 + shape[0]:])))
        error_db, error_deg = misfit(frequency, gain, transfer(frequency, gain_fit, pole_hz, zero_hz))
        worst_db, worst_deg = float(np.abs(error_db).max()), float(np.abs(error_deg).max())
        if worst_db <= MAX_ERROR_DB and worst_deg <= MAX_ERROR_DEG:
            return Amplifier(gain_fit, pole_hz, zero_hz, float(input_capacitance), worst_db, worst_deg)
    raise ValueError(f"no fit of up to {SHAPES[-1][0]} poles and {SHAPES[-1][1]} zeros meets {MAX_ERROR_DB} dB and "
                     f"{MAX_ERROR_DEG} degrees from {frequency[0]:g} Hz to {frequency[-1]:.4g} Hz")


def amplifier(folder, stage, mode, header, netlist):
    return fit_amplifier(*ota_response(folder, stage, mode, header, netlist))
