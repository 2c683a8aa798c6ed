"""DC transients of the whole modulator: bitstream mean, supply power and OTA output headroom."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from storvo import bench, measure, model

ROOT = Path(__file__).resolve().parents[1]
LEVELS = {"m050": -0.5, "p025": 0.25, "p060": 0.6}
OUTPUTS = ("out1p", "out1n", "out2p", "out2n")
HEADROOM_LEVEL = "p060"


def window(mode):
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    return start + 32 * period, start + 288 * period


def summarize(path, mode, vdd, outputs=False):
    """Bitstream mean, power in mW and, with outputs, the OTA output headroom over cycles 33 to 288."""
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    time, traces = measure.read_wrdata(path, columns=2 + (len(OUTPUTS) if outputs else 0))
    mean = measure.bitstream_mean(time, traces[0], period, start, threshold=vdd / 2)
    power = measure.supply_power(time, traces[1], vdd, *window(mode), drawn_sign=-1)
    room = measure.headroom(time, traces[2:], vdd, *window(mode)) if outputs else None
    return mean, power, room


def vectors(outputs):
    names = ["v(bs)", "i(vdd)"]
    if outputs:
        names += [f"v(xdut.{node})" for node in OUTPUTS]
    return " ".join(names)


def deck(name, level, header, netlist, mode=1, outputs=False):
    """The whole modulator at one DC level. wrdata keeps 16 digits, because the steps that restart at
    each decision breakpoint are shorter than the 1e-12 s that its default 9 digits resolve at 150 us."""
    speed = "fast" if mode else "slow"
    return "\n".join([
        f"* Storvo in {speed} mode at {level:+g} of full scale",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/storvo.spice"',
        f".param mode={mode}",
        f".param level={level}",
        ".param cycles=288",
        f'.include "{ROOT}/benches/modulator.inc"',
        ".control",
        f"save {vectors(outputs)}",
        "run",
        "set numdgt=15",
        f"wrdata {name}.txt {vectors(outputs)}",
        ".endc",
        ".end",
        "",
    ])


def process_limit(count):
    """How many ngspice processes may run at once: every level, unless STORVO_PROCESSES sets fewer."""
    text = os.environ.get("STORVO_PROCESSES", "")
    if not text:
        return count
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"STORVO_PROCESSES must be a whole number of at least 1, not {text!r}")
    return min(count, int(text))


def model_means(folder, header, netlist, vdd, levels):
    """The model's bitstream means at the same inputs, cycles and corner, from its own block runs."""
    folder.mkdir(exist_ok=True)
    corners, _ = model.measure_corner(folder, header, netlist, vdd, modes=(1,))
    corner = corners[1]
    means = model.dc_means(corner.values, corner.period, corner.effects(), [LEVELS[name] for name in levels])
    return dict(zip(levels, means))


def run(mode, levels):
    """Concurrent ngspice processes, one per input level, then the figures of each. With all three
    levels in fast mode the model runs beside them, and model_err compares its means."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    limit = process_limit(len(levels))

    processes = {}
    for name in levels:
        running = [process for process in processes.values() if process.poll() is None]
        if len(running) >= limit:
            running[0].wait()
        text = deck(f"dc_{name}", LEVELS[name], header, netlist, mode, outputs=name == HEADROOM_LEVEL)
        (folder / f"dc_{name}.sp").write_text(text)
        log = open(folder / f"dc_{name}.log", "w")
        processes[name] = subprocess.Popen(["ngspice", "-b", f"dc_{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    compare = mode == 1 and set(levels) == set(LEVELS)
    try:
        predicted = model_means(folder / "model", header, netlist, vdd, levels) if compare else {}
    except BaseException:
        for process in processes.values():
            process.kill()
        raise

    failed = [name for name, process in processes.items() if process.wait() != 0]
    if failed:
        raise RuntimeError(f"ngspice failed on {', '.join(f'dc_{name}.sp' for name in failed)}")
    for name in levels:
        bench.check_log(folder / f"dc_{name}.log")

    errors = []
    for name in levels:
        mean, power, room = summarize(folder / f"dc_{name}.txt", mode, vdd, outputs=name == HEADROOM_LEVEL)
        print(f"mean_{name} = {mean:.6f}")
        if name == "p025":
            print(f"power_mw = {power:.6f}")
        if room is not None:
            print(f"headroom_v = {room:.6f}")
        if name in predicted:
            print(f"model_mean_{name} = {predicted[name]:.6f}")
            errors.append(abs(predicted[name] - mean))
    if compare:
        print(f"model_err = {max(errors):.6f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m storvo.dc")
    parser.add_argument("--slow", action="store_true", help="slow mode, at +0.25 and +0.6 of full scale")
    parser.add_argument("--levels", nargs="+", choices=LEVELS, help="input levels to run")
    arguments = parser.parse_args(argv)
    levels = arguments.levels or (["p025", "p060"] if arguments.slow else list(LEVELS))
    run(0 if arguments.slow else 1, levels)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"dc: {error}")
