"""DC transients of the whole modulator: bitstream mean and supply power."""

import os
import subprocess
import sys
from pathlib import Path

from storvo import bench, measure

ROOT = Path(__file__).resolve().parents[1]
LEVELS = {"m050": -0.5, "p025": 0.25, "p060": 0.6}
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "Fatal")


def summarize(path, mode, vdd):
    """Bitstream mean and power in mW over cycles 33 to 288 of one run's wrdata file."""
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    time, (bs, current) = measure.read_wrdata(path, columns=2)
    mean = measure.bitstream_mean(time, bs, period, start, threshold=vdd / 2)
    window = (start + 32 * period, start + 288 * period)
    power = measure.supply_power(time, current, vdd, *window, drawn_sign=-1)
    return mean, power


def deck(name, level, header, netlist):
    return "\n".join([
        f"* Storvo in fast mode at {level:+g} of full scale",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/storvo.spice"',
        ".param mode=1",
        f".param level={level}",
        ".param cycles=288",
        f'.include "{ROOT}/benches/modulator.inc"',
        ".control",
        "set numdgt=15",
        "save v(bs) i(vdd)",
        "run",
        f"wrdata {name}.txt v(bs) i(vdd)",
        ".endc",
        ".end",
        "",
    ])


def check_log(log):
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(word in line for word in FAILURES)]
    if bad:
        raise RuntimeError(f"ngspice failed in {log}: {bad[0].strip()}")


def run_fast():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # three inputs as concurrent ngspice processes
    processes = {}
    for name, level in LEVELS.items():
        (folder / f"dc_{name}.sp").write_text(deck(f"dc_{name}", level, header, netlist))
        log = open(folder / f"dc_{name}.log", "w")
        processes[name] = subprocess.Popen(["ngspice", "-b", f"dc_{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    failed = [name for name, process in processes.items() if process.wait() != 0]
    if failed:
        raise RuntimeError(f"ngspice failed on {', '.join(f'dc_{name}.sp' for name in failed)}")
    for name in LEVELS:
        check_log(folder / f"dc_{name}.log")

    for name in LEVELS:
        mean, power = summarize(folder / f"dc_{name}.txt", 1, vdd)
        print(f"mean_{name} = {mean:.6f}")
        if name == "p025":
            print(f"power_mw = {power:.6f}")


def post_slow():
    folder = Path(os.environ["SIGNOFF_DIR"])
    mean, power = summarize(folder / "modulator.txt", 0, float(os.environ["SIGNOFF_VDD"]))
    print(f"mean_p025 = {mean:.6f}")
    print(f"power_mw = {power:.6f}")


if __name__ == "__main__":
    try:
        post_slow() if sys.argv[1:] == ["--post"] else run_fast()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"dc: {error}")
