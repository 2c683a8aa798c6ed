"""Error and noise model of the modulator: the loop as netlisted, with the measured OTAs, DAC timing,
comparator offset and input noise, simulated in continuous time."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
from scipy import signal
from scipy.linalg import expm

from storvo import bench, blocks, ideal, noise, offset, spectrum

REFERENCE = ideal.REFERENCE     # VREFP - VREFN, also the differential full scale
FULL_SCALE_POWER = REFERENCE ** 2 / 2
OSR = spectrum.OSR
DISCARD = 32
SUM_WIRE = 20e-15               # wire load of each summing node in the integrator netlists
SUBSTEPS = 8                    # points per DAC segment at which swings are read


@dataclass
class Effects:
    """What the loop carries besides its resistors and capacitors. The defaults are the ideal loop."""
    amplifiers: tuple = None    # (first, second) fitted OTAs, or None for ideal OTAs
    delay: float = 0.0          # DAC step after the falling clock edge, mean of both directions, s
    skew: float = 0.0           # rising step's delay less the falling step's, s
    offset: float = 0.0         # comparator input offset, differential, V
    comparator_noise: float = 0.0   # rms noise of each decision, referred to its input, V
    noise: object = None        # NoiseSpectrum referred to the differential input, or None
    kick: float = 0.0           # second integrator's output lift at the comparator's reset, fraction
    seed: int = 1


@dataclass(eq=False)
class NoiseSpectrum:
    """One-sided input-referred PSD (V^2/Hz) at rising frequencies, read log-log between its points
    and held flat beyond its ends."""
    frequency: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.psd = np.asarray(self.psd, dtype=float)
        if (self.frequency.ndim != 1 or self.frequency.shape != self.psd.shape or self.frequency.size < 2
                or np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0
                or not np.all(np.isfinite(self.psd)) or np.any(self.psd <= 0)):
            raise ValueError("noise: the spectrum needs rising positive frequencies and positive finite PSDs")

    @classmethod
    def white(cls, power, band):
        return cls(np.array([1.0, band]), np.full(2, power / band))

    def density(self, frequency):
        return np.exp(np.interp(np.log(np.maximum(frequency, self.frequency[0])), np.log(self.frequency),
                                np.log(self.psd)))

    def power(self, low, high):
        """Power between low and high, which must lie inside the spectrum's span."""
        if not self.frequency[0] <= low < high <= self.frequency[-1]:
            raise ValueError(f"noise: {low:g} Hz to {high:g} Hz is not inside the spectrum's "
                             f"{self.frequency[0]:g} Hz to {self.frequency[-1]:g} Hz")
        grid = np.geomspace(low, high, 2000)
        return float(np.trapezoid(self.density(grid), grid))

    def sequences(self, rng, cycles, records, period):
        """Samples held over each cycle, cycles by records, with this PSD below half the clock. The
        hold's droop is under 0.1 dB in the band, so it is left uncorrected."""
        white = np.fft.rfft(rng.standard_normal((cycles, records)), axis=0)
        frequency = np.fft.rfftfreq(cycles, period)
        shape = np.sqrt(self.density(frequency) / (2 * period))
        shape[0] = 0.0
        return np.fft.irfft(white * shape[:, None], n=cycles, axis=0)


@dataclass
class Batch:
    decisions: np.ndarray       # records by cycles, +1 or -1
    v1_peak: np.ndarray         # largest differential swing of each integrator over the window, V
    v2_peak: np.ndarray


# STATE EQUATIONS

def amplifier_states(amplifier):
    """State-space (a, b, c) of an OTA fit, dv/dt driven by its differential input, v = c x.

    A cascade of unity-DC first-order sections, the gain in the first, so that every state is a
    voltage. Each zero rides on one of the later poles. scipy's companion form of a four-pole fit
    held entries near 1e32 at ff_1p32_m40_wcs, where the matrix exponential lost its accuracy."""
    poles = -2 * np.pi * np.asarray(amplifier.poles_hz, dtype=float)
    zeros = -2 * np.pi * np.asarray(amplifier.zeros_hz, dtype=float)
    if len(zeros) >= len(poles) or np.any(poles >= 0) or np.any(zeros == 0):
        raise ValueError("OTA fit: needs more poles than zeros, every pole in the left half-plane")
    size = len(poles)
    a, b = np.zeros((size, size)), np.zeros(size)
    drive, feed = np.zeros(size), amplifier.gain   # the section's input: drive . x + feed * u
    padded = [None] * (size - len(zeros)) + list(zeros)
    for index, (pole, zero) in enumerate(zip(poles, padded)):
        state = np.eye(size)[index]
        a[index] = pole * (state - drive)
        b[index] = -pole * feed
        if zero is None:
            drive, feed = state, 0.0
        else:
            drive, feed = pole / zero * drive + (1 - pole / zero) * state, pole / zero * feed
    if feed != 0:
        raise ValueError("OTA fit: the cascade has a direct feedthrough")
    return a, b, drive


def resonator_port(values):
    """Transfer and input conductance of the T-network into the first summing node. The shunt is
    split by the differential virtual ground, so each side sees half of it."""
    arm_in, arm_out, shunt = values["rres_in"], values["rres_out"], values["rres_shunt"] / 2
    total = 1 / arm_in + 1 / arm_out + 1 / shunt
    return 1 / (arm_in * arm_out * total), 1 / arm_out - 1 / (arm_out ** 2 * total)


class Model:
    """The differential loop. The input u drives the first integrator through Rin1, and the DAC's
    differential voltage is the last state d, held between steps."""

    def __init__(self, values, period, effects=Effects()):
        self.values, self.period, self.effects = values, period, effects
        if effects.amplifiers is None:
            self._ideal()
        else:
            self._finite()
        self.d = len(self.matrix) - 1
        self.step_at = period / 2 + effects.delay
        if not 0 < self.step_at < period:
            raise ValueError(f"model: DAC step at {self.step_at:.3g} s falls outside the clock period")

    def _ideal(self):
        """States v1, vc2, vz, d with virtual grounds at both summing nodes."""
        v = self.values
        transfer, _ = resonator_port(v)
        m = np.zeros((4, 4))
        v2 = np.array([0.0, -1.0, -1.0, 0.0])
        m[0] = transfer * v2 / v["c1"]
        m[0, 3] += 1 / (v["rdac1"] * v["c1"])
        m[1, 0] = 1 / (v["r2"] * v["c2"])
        m[1, 3] = 1 / (v["rdac2"] * v["c2"])
        m[2, 0] = 1 / (v["r2"] * v["cz"])
        m[2, 3] = 1 / (v["rdac2"] * v["cz"])
        m[2, 2] = -1 / (v["rz"] * v["cz"])
        self.matrix, self.v1, self.v2 = m, np.eye(4)[0], v2
        self.input = np.zeros(4)
        self.input[0] = -1 / (v["rin1"] * v["c1"])

    def _finite(self):
        """States x1, x2, z, the first OTA's, the second OTA's, d. x1 and x2 are the summing nodes,
        z the node between C2 and Rz. Each OTA drives its output from minus its summing node."""
        v = self.values
        first, second = self.effects.amplifiers
        a1, b1, c1 = amplifier_states(first)
        a2, b2, c2 = amplifier_states(second)
        n1, n2 = len(b1), len(b2)
        x1, x2, z = 0, 1, 2
        o1 = slice(3, 3 + n1)
        o2 = slice(3 + n1, 3 + n1 + n2)
        d = 3 + n1 + n2
        size = d + 1
        transfer, port = resonator_port(v)
        g_in, g_dac1, g_2, g_dac2, g_z = (1 / v[name] for name in ("rin1", "rdac1", "r2", "rdac2", "rz"))
        node1 = first.input_capacitance + SUM_WIRE
        node2 = second.input_capacitance + SUM_WIRE
        lhs, rhs, drive = np.eye(size), np.zeros((size, size)), np.zeros(size)

        # FIRST SUMMING NODE
        lhs[x1, x1] = v["c1"] + node1
        lhs[x1, o1] = -v["c1"] * c1
        drive[x1] = g_in
        rhs[x1, x1] = -(g_in + g_dac1 + port)
        rhs[x1, d] = -g_dac1
        rhs[x1, o2] = -transfer * c2

        # SECOND SUMMING NODE AND RZ
        lhs[x2, x2] = v["c2"] + node2
        lhs[x2, z] = -v["c2"]
        rhs[x2, o1] = g_2 * c1
        rhs[x2, x2] = -(g_2 + g_dac2)
        rhs[x2, d] = g_dac2
        lhs[z, x2] = v["c2"]
        lhs[z, z] = -(v["c2"] + v["cz"])
        lhs[z, o2] = v["cz"] * c2
        rhs[z, z] = g_z
        rhs[z, o2] = -g_z * c2

        # OTAS
        rhs[o1, o1] = a1
        rhs[o1, x1] = -b1
        rhs[o2, o2] = a2
        rhs[o2, x2] = -b2
        rhs[d, d] = 0

        self.matrix = np.linalg.solve(lhs, rhs)
        self.input = np.linalg.solve(lhs, drive)
        self.v1, self.v2 = np.zeros(size), np.zeros(size)
        self.v1[o1], self.v2[o2] = c1, c2

    def propagators(self, length, omega, pieces=1):
        """Over `length` from each of `pieces` equal sub-steps' ends: the loop's own propagator, the
        2-column response to the tone's oscillator (s, c), and the response to an input held at 1 V.
        The oscillator runs s' = omega c, c' = -omega s, and the input is s."""
        size = len(self.matrix)
        augmented = np.zeros((size + 3, size + 3))
        augmented[:size, :size] = self.matrix
        augmented[:size, size] = self.input
        augmented[size, size + 1] = omega
        augmented[size + 1, size] = -omega
        augmented[:size, size + 2] = self.input
        step = expm(augmented * length / pieces)
        result = [np.eye(size + 3)]
        for _ in range(pieces):
            result.append(step @ result[-1])
        stack = np.stack(result[1:])
        return stack[:, :size, :size], stack[:, :size, size:size + 2], stack[:, :size, size + 2]

    def simulate(self, cycles, amplitudes=0.0, frequencies=0.0, levels=0.0, window=None, peaks=False):
        """Runs one record per entry of the broadcast amplitudes, frequencies (Hz) and DC levels
        (volts, differential, the tone's phase zero at the first rising edge) from rest, the first
        rising edge at t = 0. window = (first, last) cycles, counted from 1, over which the swings
        are taken when peaks is set."""
        amplitudes, frequencies, levels = np.broadcast_arrays(np.atleast_1d(amplitudes), np.atleast_1d(frequencies),
                                                              np.atleast_1d(levels))
        records = amplitudes.size
        size = len(self.matrix)
        pieces = SUBSTEPS if peaks else 1
        spans = []
        for length in (self.step_at, self.period - self.step_at):
            tones = {}
            for frequency in np.unique(frequencies):
                tones[frequency] = self.propagators(length, 2 * np.pi * frequency, pieces)
            own = tones[frequencies[0]][0]
            index = [tones[frequency] for frequency in frequencies]
            oscillator = np.stack([entry[1] for entry in index], axis=1)       # pieces, records, size, 2
            held = tones[frequencies[0]][2]
            angle = 2 * np.pi * frequencies * length
            rotation = np.array([[np.cos(angle), np.sin(angle)], [-np.sin(angle), np.cos(angle)]])
            spans.append((own, oscillator, held, rotation))

        state = np.zeros((size, records))
        state[self.d] = -REFERENCE
        tone = np.stack([levels, amplitudes])      # s, c: s stays at the level when the frequency is 0
        first, last = window or (1, cycles)
        rng = np.random.default_rng(self.effects.seed)
        drawn = None
        if self.effects.noise is not None:
            drawn = self.effects.noise.sequences(rng, cycles, records, self.period)
        late = self.effects.skew / 2
        step_column = self.matrix[:, self.d]
        offset = self.effects.offset

        jitter = self.effects.comparator_noise * rng.standard_normal((cycles, records)) if self.effects.comparator_noise else None

        decisions = np.zeros((records, cycles))
        v1_peak, v2_peak = np.zeros(records), np.zeros(records)
        for k in range(cycles):
            threshold = offset if jitter is None else offset + jitter[k]
            decision = np.where(self.v2 @ state > threshold, 1.0, -1.0)
            decisions[:, k] = decision
            for part, (own, oscillator, held, rotation) in enumerate(spans):
                if part:
                    step = decision * REFERENCE - state[self.d]
                    state[self.d] = decision * REFERENCE
                    if late:
                        state -= np.outer(step_column, step * np.where(step > 0, late, -late))
                inside = own @ state + np.einsum("prij,jr->pir", oscillator, tone)
                if drawn is not None:
                    inside += held[:, :, None] * drawn[k]
                if peaks and first <= k + 1 <= last:
                    v1_peak = np.maximum(v1_peak, np.abs(np.einsum("i,pir->pr", self.v1, inside)).max(axis=0))
                    v2_peak = np.maximum(v2_peak, np.abs(np.einsum("i,pir->pr", self.v2, inside)).max(axis=0))
                    if not part:
                        # the comparator resets at the falling edge, just before the DAC step
                        v2_peak = np.maximum(v2_peak, (1 + self.effects.kick) * np.abs(self.v2 @ inside[-1]))
                state = inside[-1]
                tone = np.einsum("ijr,jr->ir", rotation, tone)
        return Batch(decisions, v1_peak, v2_peak)


def discrete_ntf(values, period):
    """NTF (zeros, poles, gain) of the ideal loop's exact discrete-time equivalent.

    Between rising edges the loop states x evolve with the DAC at the last decision until half a cycle,
    then at the new one, so x[k+1] = F x[k] + G d[k-1] + H d[k] and the comparator sees c x[k].
    """
    loop = Model(values, period)
    size = loop.d
    half = expm(np.block([[loop.matrix[:size, :size], loop.matrix[:size, size:]],
                          [np.zeros((1, size + 1))]]) * period / 2)
    propagate, pulse = half[:size, :size], half[:size, size]
    a = np.zeros((size + 1, size + 1))
    a[:size, :size] = propagate @ propagate
    a[:size, size] = propagate @ pulse
    b = np.zeros(size + 1)
    b[:size] = pulse
    b[size] = 1
    c = np.append(loop.v2[:size], 0.0)
    numerator, denominator = signal.ss2tf(a, b[:, None], c[None, :], np.zeros((1, 1)))
    closed = np.polysub(denominator, numerator[0])
    return np.roots(denominator), np.roots(closed), denominator[0] / closed[0]

# SNDR OVER AMPLITUDE

@dataclass
class Sweep:
    amplitudes_dbfs: np.ndarray
    sndr_db: np.ndarray         # NaN where the loop overloads

    @property
    def peak(self):
        if np.all(np.isnan(self.sndr_db)):
            raise ValueError("model: every amplitude of the sweep overloads the loop")
        index = int(np.nanargmax(self.sndr_db))
        return float(self.sndr_db[index]), float(self.amplitudes_dbfs[index])

    @property
    def overloaded(self):
        return int(np.isnan(self.sndr_db).sum())


def sweep(values, period, effects, amplitudes_dbfs, tones, record, harmonic_reach=spectrum.HARMONIC_REACH):
    """SNDR at each amplitude, the power sum of signal over that of noise and distortion across the
    tones (each a bin of a record of `record` cycles after DISCARD). An amplitude at which any tone's
    spectrum can't be read (the tone is not the largest bin, or leaks) counts as overloaded."""
    amplitudes_dbfs = np.asarray(amplitudes_dbfs, dtype=float)
    signal_sum = np.zeros(amplitudes_dbfs.size)
    error_sum = np.zeros(amplitudes_dbfs.size)
    failed = np.zeros(amplitudes_dbfs.size, dtype=bool)
    tones = np.asarray(tones)
    grid = np.repeat(amplitudes_dbfs[None, :], tones.size, axis=0)
    bins = np.repeat(tones[:, None], amplitudes_dbfs.size, axis=1)
    batch = Model(values, period, effects).simulate(DISCARD + record, REFERENCE * 10 ** (grid.ravel() / 20),
                                                    bins.ravel() / (record * period))
    errors = {}
    for flat, bits in enumerate(batch.decisions[:, DISCARD:]):
        index, tone = flat % amplitudes_dbfs.size, bins.ravel()[flat]
        try:
            result = spectrum.analyse(bits, tone, harmonic_reach=harmonic_reach)
        except ValueError as error:
            failed[index] = True
            errors.setdefault(tone, []).append(str(error))
            continue
        power = 0.5 * 10 ** (result.signal_dbfs / 10)
        signal_sum[index] += power
        error_sum[index] += power / 10 ** (result.sndr_db / 10)
    for tone, messages in errors.items():
        if len(messages) == amplitudes_dbfs.size:
            raise ValueError(f"model: tone bin {tone} can't be read at any amplitude ({messages[0]})")
    with np.errstate(divide="ignore", invalid="ignore"):
        sndr = np.where(failed, np.nan, 10 * np.log10(signal_sum / error_sum))
    return Sweep(amplitudes_dbfs, sndr)


def dc_means(values, period, effects, levels, first=DISCARD + 1, last=288):
    """Bitstream mean over cycles first to last at each DC input (fractions of full scale)."""
    batch = Model(values, period, effects).simulate(last, levels=REFERENCE * np.asarray(levels, dtype=float))
    return batch.decisions[:, first - 1:last].mean(axis=1)


# LOSS BUDGET

TONES = np.arange(5, 29)        # 24 bins of a 16384-cycle record, 2 to 11 kHz in fast mode
RECORD = 16384
AMPLITUDES_DBFS = np.arange(-7.0, -0.75, 0.5)
STEPS = ("ideal", "gain", "delay", "offset", "noise")
DESIGN_GAINS = 0.21 * 0.43      # k1 k21 at the loop scale of 0.85


@dataclass
class Corner:
    """What the blocks give the model in one mode at one corner."""
    values: dict
    period: float
    amplifiers: tuple
    timing: object              # DAC step delays after each direction of decision
    offset: float
    noise: NoiseSpectrum        # both integrators, referred to the input
    noise_first: NoiseSpectrum = None   # the first integrator alone
    kick: float = 0.0           # the comparator's reset lift of the second integrator's output

    def effects(self, upto="noise"):
        """The effects of the loss budget up to and including the named step."""
        count = STEPS.index(upto)
        return Effects(
            amplifiers=self.amplifiers if count >= 1 else None,
            delay=(self.timing.rise_s + self.timing.fall_s) / 2 if count >= 2 else 0.0,
            skew=self.timing.rise_s - self.timing.fall_s if count >= 2 else 0.0,
            offset=self.offset if count >= 3 else 0.0,
            kick=self.kick if count >= 3 else 0.0,
            noise=self.noise if count >= 4 else None,
        )

    def loop_scale(self):
        """Design RC over actual RC, from the two integrators' gains against those at the design's 0.85."""
        v = self.values
        gains = self.period ** 2 / (v["rin1"] * v["c1"] * v["r2"] * v["c2"])
        return 0.85 * np.sqrt(gains / DESIGN_GAINS)


def recorded_corner(summary, speed):
    """A Corner rebuilt from the model.json that a model run wrote, so scripts can rerun the loop on
    recorded block figures without ngspice."""
    entry = summary["modes"][speed]
    return Corner(entry["values"], bench.clock_period(speed == "fast"),
                  tuple(SimpleNamespace(**amplifier) for amplifier in entry["amplifiers"]),
                  SimpleNamespace(**entry["timing"]), entry["offset"],
                  NoiseSpectrum(entry["noise"]["frequency"], entry["noise"]["psd"]),
                  NoiseSpectrum(entry["noise"]["frequency"], entry["noise"]["first_psd"]), entry["kick"])


def budget(corner, tones=TONES, record=RECORD, amplitudes_dbfs=AMPLITUDES_DBFS):
    """The SNDR sweep as each effect joins the loop in turn."""
    return {step: sweep(corner.values, corner.period, corner.effects(step), amplitudes_dbfs, tones, record)
            for step in STEPS}


# BENCH

OFFSET_SAMPLES = 3


def dbfs(power):
    return 10 * np.log10(power / FULL_SCALE_POWER)


def measure_corner(folder, header, netlist, vdd, modes=(1, 0), swings=True):
    """Every block figure the model takes at this corner, each from its own simulation here. Without
    swings the comparator's reset kick, which moves only the integrators' peaks, is not run."""
    vcm = blocks.common_mode(folder, header, netlist, 1)
    timing = blocks.dac_delay(folder, header, netlist, vdd, vcm)
    offsets = offset.comparator_offset(folder, header, netlist, vdd, vcm, OFFSET_SAMPLES)
    worst = max(offsets, key=abs)
    _, _, thermal_ratio = noise.rppd_check(folder, header)
    corners = {}
    for mode in modes:
        values = ideal.measure_values(folder, mode, header, netlist)
        amplifiers = tuple(blocks.amplifier(folder, stage, mode, header, netlist) for stage in (1, 2))
        frequency, first, total = noise.noise_spectra(folder, header, netlist, mode)
        kick = blocks.reset_kick(folder, header, netlist, mode) if swings else 0.0
        corners[mode] = Corner(values, bench.clock_period(mode), amplifiers, timing, worst,
                               NoiseSpectrum(frequency, total), NoiseSpectrum(frequency, first), kick)
    extra = {"vcm_v": vcm, "cmp_offsets_mv": [1e3 * value for value in offsets], "rppd_thermal_ratio": thermal_ratio}
    return corners, extra


def band_edges(period):
    """The band from 10 Hz, and from the lowest frequency that the SNDR measurement counts (its third bin)."""
    high = 1 / (2 * OSR * period)
    return (noise.LOW_HZ, high), (spectrum.DC_BINS / (RECORD * period), high)


def report(corners, extra):
    """Figures printed for signoff, and the summary kept beside them."""
    any_corner = next(iter(corners.values()))
    figures = {
        "vcm_v": extra["vcm_v"],
        "dac_delay_ns": 1e9 * (any_corner.timing.rise_s + any_corner.timing.fall_s) / 2,
        "dac_skew_ps": 1e12 * (any_corner.timing.rise_s - any_corner.timing.fall_s),
        "cmp_offset_mv": 1e3 * any_corner.offset,
        "rppd_thermal_ratio": extra["rppd_thermal_ratio"],
    }
    summary = {"parameters": dict(extra), "modes": {}}
    for mode, corner in corners.items():
        speed = "fast" if mode else "slow"
        sweeps = budget(corner)
        peak, amplitude = sweeps["noise"].peak
        figures[f"sndr_{speed}_db"] = peak
        figures[f"{speed}_peak_dbfs"] = amplitude
        for step in STEPS[:-1]:
            figures[f"{speed}_sndr_{step}_db"] = sweeps[step].peak[0]
        figures[f"{speed}_overloaded"] = sweeps["noise"].overloaded
        wide, counted = band_edges(corner.period)
        figures[f"{speed}_noise_estimate_dbfs"] = dbfs(corner.noise.power(*wide))
        figures[f"{speed}_noise_first_estimate_dbfs"] = dbfs(corner.noise_first.power(*wide))
        figures[f"{speed}_noise_counted_estimate_dbfs"] = dbfs(corner.noise.power(*counted))
        figures[f"{speed}_loop_scale"] = corner.loop_scale()
        figures[f"{speed}_reset_kick"] = corner.kick
        figures[f"{speed}_ntf_zero_hz"] = float(ideal.ntf_zeros(ideal.Loop.from_values(corner.values, corner.period))[0])
        for stage, amplifier in enumerate(corner.amplifiers, start=1):
            figures[f"{speed}_ota{stage}_gain_db"] = 20 * np.log10(amplifier.gain)
            figures[f"{speed}_ota{stage}_pole2_hz"] = amplifier.poles_hz[1] if len(amplifier.poles_hz) > 1 else 0.0
        summary["modes"][speed] = {
            "values": corner.values,
            "amplifiers": [vars(amplifier) for amplifier in corner.amplifiers],
            "noise": {"frequency": list(corner.noise.frequency), "psd": list(corner.noise.psd),
                      "first_psd": list(corner.noise_first.psd)},
            "timing": vars(corner.timing),
            "offset": corner.offset,
            "kick": corner.kick,
            "sweeps": {step: {"amplitudes_dbfs": list(map(float, result.amplitudes_dbfs)),
                              "sndr_db": [None if np.isnan(x) else float(x) for x in result.sndr_db]}
                       for step, result in sweeps.items()},
        }
    summary["figures"] = figures
    return figures, summary


SCATTER_RECORDS = 32


def sine_figures(corner, record, tone, amplitude_dbfs):
    """The model without noise on a transistor sine run's record, and the scatter of its SNDR over
    records whose amplitude differs by 0.1 % steps, at each step of the loss budget."""
    frequency = tone / (record * corner.period)
    cycles = DISCARD + record
    scales = 1 + 1e-3 * np.arange(SCATTER_RECORDS)
    figures = {}
    for step in STEPS[:-1]:
        loop = Model(corner.values, corner.period, corner.effects(step))
        batch = loop.simulate(cycles, REFERENCE * 10 ** (amplitude_dbfs / 20) * scales, frequency,
                              window=(DISCARD + 1, cycles), peaks=True)
        results = [spectrum.analyse(bits[DISCARD:], tone) for bits in batch.decisions]
        sndr = np.array([result.sndr_db for result in results])
        figures[f"{step}_sndr_db"] = sndr[0]
        figures[f"{step}_harmonic_dbc"] = results[0].harmonic_dbc
        figures[f"{step}_int1_peak_v"] = batch.v1_peak[0]
        figures[f"{step}_int2_peak_v"] = batch.v2_peak[0]
        figures[f"{step}_sndr_min_db"], figures[f"{step}_sndr_median_db"], figures[f"{step}_sndr_max_db"] = (
            sndr.min(), np.median(sndr), sndr.max())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m storvo.model")
    parser.add_argument("--sine", action="store_true", help="a transistor sine run's record, in the mode, "
                        "record length and tone bin that SIGNOFF_MODE, SIGNOFF_RECORD and SIGNOFF_TONE give")
    arguments = parser.parse_args(argv)
    header, netlist, folder = bench.corner_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.sine:
        from storvo import sine
        mode = int(float(os.environ["SIGNOFF_MODE"]))
        corners, extra = measure_corner(folder, header, netlist, vdd, modes=(mode,))
        record = int(float(os.environ.get("SIGNOFF_RECORD", sine.RECORD)))
        tone = int(float(os.environ.get("SIGNOFF_TONE", sine.TONE_BIN)))
        figures = sine_figures(corners[mode], record, tone, sine.AMPLITUDE_DBFS)
        summary = {"parameters": extra, "figures": figures, "record": record, "tone_bin": tone}
    else:
        corners, extra = measure_corner(folder, header, netlist, vdd)
        figures, summary = report(corners, extra)
    (folder / "model.json").write_text(json.dumps(summary, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
