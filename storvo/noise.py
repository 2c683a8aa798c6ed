"""Input-referred noise of the two integrators from ngspice .noise, an estimate for the clocked loop."""

import math
import re
from pathlib import Path

import numpy as np

from storvo import bench
from storvo.offset import header_vdd

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
FULL_SCALE_V2 = 0.18  # 0.6 V differential sine amplitude
LOW_HZ = 10.0
BAND_HZ = {1: 50e3, 0: 12.5e3}
POINTS_PER_DECADE = 20
RPPD_PROBE_HZ = 10e3
OUTPUT_MARGIN = 0.2
MAX_OUTPUT_DIFFERENCE = 10e-3

# Instances whose noise enters the first summing nodes. The resonator lives in integ2 but feeds sum1.
FIRST_BLOCKS = ("xint1", "xdac")
RESONATOR = ("xrtip", "xrtin", "xrshunt", "xrtop", "xrton")


def read_raw(path):
    """Vector names and values (points by vectors) of a real binary ngspice raw file with one plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no run output at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")

    fields, names = {}, []
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line == "Variables:":
            names = [entry.split("\t")[2] if entry.count("\t") >= 3 else None for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: garbled header, no vector or point count") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: expected real data, flags are {fields.get('Flags')!r}")
    if len(names) != count or None in names:
        raise ValueError(f"{path}: garbled variable list, {len(names)} entries for {count} vectors")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data where {8 * count * points} belong")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or infinite value")
    return names, values


def read_printed(text, names):
    """The values that ngspice printed as 'name = number' for each of names."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ValueError(f"garbled value for {name}: {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        found[name] = value
    return found


def analysis_temperature(text):
    """The temperature in C at which ngspice ran every analysis of a log."""
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(temperatures) != 1:
        raise ValueError(f"expected one analysis temperature in the log, found {sorted(temperatures)}")
    return temperatures.pop()


def is_first_block(device):
    """Whether a noise generator's device (ngspice path, as n.xint1.xota.x4.nsg13_lv_pmos) feeds sum1."""
    parts = device.split(".")
    if len(parts) < 3:
        return False
    return parts[1] in FIRST_BLOCKS or (parts[1] == "xint2" and parts[2] in RESONATOR)


def split_spectra(names, values):
    """Frequency and the input-referred PSDs (V^2/Hz) of the first-integrator devices and of all.

    Each device's output noise is weighted by the run's own input referral (inoise over onoise), so
    the parts add up to the whole."""
    columns = {name: index for index, name in reversed(list(enumerate(names)))}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise ValueError(f"no {name} in the noise output")

    # a generator's own name extends its device's by _suffix
    noise_names = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = [name for name in sorted(noise_names)
               if not any(name[:cut] in noise_names for cut in range(len(name)) if name[cut] == "_")]
    if not devices:
        raise ValueError("no device noise in the output, run .noise with one point per summary")

    total_out = values[:, columns["onoise_spectrum"]] ** 2
    device_sum = sum(values[:, columns[name]] ** 2 for name in devices)
    if np.any(np.abs(device_sum - total_out) > 1e-6 * total_out):
        raise ValueError("the devices' noise does not add up to the output noise")
    first_out = sum(values[:, columns[name]] ** 2 for name in devices if is_first_block(name[len("onoise_"):]))

    paths = {tuple(name[len("onoise_"):].split(".")[1:3]) for name in devices}
    missing = [block for block in RESONATOR if ("xint2", block) not in paths]
    if missing or ("xint1",) not in {path[:1] for path in paths}:
        raise ValueError(f"first integrator or resonator devices missing from the noise output ({', '.join(missing)})")

    referral = values[:, columns["inoise_spectrum"]] ** 2 / total_out
    return values[:, columns["frequency"]], first_out * referral, total_out * referral


# DECKS

# The noise is read at the second integrator's output only. With the DAC static, the second OTA's
# noise returns through the resonator to the first integrator's output and dominates there below a
# few kHz, which the closed loop does not do.
def noise_deck(header, netlist, mode, raw_name):
    top = BAND_HZ[mode] * 1.25
    return "\n".join([
        f"* Integrator noise, {'fast' if mode else 'slow'} mode",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/integ1.spice"',
        f'.include "{ROOT}/spice/integ2.spice"',
        f".param mode={mode}",
        f'.include "{ROOT}/benches/loop.inc"',
        "",
        "* DIFFERENTIAL INPUT",
        "* ngspice refers noise to one independent source, so vin drives both sides through VCVS.",
        "* The 100 ohm source resistors are kept out of the noise sum because they belong to the driver.",
        "vin diff 0 dc 0 ac 1",
        "einp sigp_src in_src diff 0 0.5",
        "einn sign_src in_src diff 0 -0.5",
        "rsigp sigp_src sigp 100 noisy=0",
        "rsign sign_src sign 100 noisy=0",
        "",
        "* INTEGRATORS",
        "* loop.inc's own inp and inn are left open",
        "xint1 vdd 0 mode vbp1 vbp1s vbpo1 sigp sign dp dn out1p out1n sum1p sum1n sum1p sum1n integ1",
        "xint2 vdd 0 mode vbp2 vbp2s vbpo2 out1p out1n dp dn out2p out2n sum2p sum2n sum2p sum2n sum1p sum1n integ2",
        "",
        "* KLU refuses .noise",
        ".option sparse",
        "",
        ".control",
        "op",
        "let out1cm = (v(out1p) + v(out1n))/2",
        "let out2cm = (v(out2p) + v(out2n))/2",
        "let out1dm = v(out1p) - v(out1n)",
        "let out2dm = v(out2p) - v(out2n)",
        "print out1cm out2cm out1dm out2dm",
        f"noise v(out2p,out2n) vin dec {POINTS_PER_DECADE} {LOW_HZ:g} {top:g} 1",
        "setplot noise1",
        f"write {raw_name}",
        ".endc",
        ".end",
        "",
    ])


def rppd_deck(header):
    return "\n".join([
        "* Lone rppd of Rin1's size, noise and resistance",
        f'.include "{header}"',
        "iprobe 0 top dc 0 ac 1",
        "xr top 0 0 rppd w=0.5u l=196.65u b=0 m=1",
        ".option sparse",
        ".control",
        f"noise v(top) iprobe lin 1 {RPPD_PROBE_HZ:g} {RPPD_PROBE_HZ:g}",
        "setplot noise1",
        "let rppd_density = onoise_spectrum",
        "print rppd_density",
        f"ac lin 1 {RPPD_PROBE_HZ:g} {RPPD_PROBE_HZ:g}",
        "let rppd_ohm = mag(v(top))",
        "print rppd_ohm",
        ".endc",
        ".end",
        "",
    ])


# RUNS

def check_operating_point(printed, vdd):
    """Every OTA output must sit away from the rails with no output difference, or .noise linearizes
    a latched loop."""
    for stage in ("out1", "out2"):
        common, difference = printed[f"{stage}cm"], printed[f"{stage}dm"]
        if not OUTPUT_MARGIN < common < vdd - OUTPUT_MARGIN:
            raise ValueError(f"{stage} common mode is {common:.3f} V, within {OUTPUT_MARGIN} V of a rail")
        if abs(difference) > MAX_OUTPUT_DIFFERENCE:
            raise ValueError(f"{stage} output difference is {difference * 1e3:.1f} mV at the operating point")


def noise_spectra(folder, header, netlist, mode):
    """Frequency and the first and total input-referred PSDs of one mode."""
    name = f"noise_{'fast' if mode else 'slow'}"
    log = bench.run_deck(folder, name, noise_deck(header, netlist, mode, f"{name}.raw"))
    printed = read_printed(log, ("out1cm", "out2cm", "out1dm", "out2dm"))
    check_operating_point(printed, header_vdd(Path(header).read_text()))
    return split_spectra(*read_raw(Path(folder) / f"{name}.raw"))


def rppd_check(folder, header):
    """Resistance, temperature in C and noise over 4kTR of a lone 100 kohm rppd at zero bias."""
    log = bench.run_deck(folder, "rppd_noise", rppd_deck(header))
    printed = read_printed(log, ("rppd_density", "rppd_ohm"))
    celsius = analysis_temperature(log)
    thermal = 4 * BOLTZMANN * (celsius + 273.15) * printed["rppd_ohm"]
    return printed["rppd_ohm"], celsius, printed["rppd_density"] ** 2 / thermal
