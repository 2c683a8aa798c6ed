"""DC transients of the whole modulator: bitstream mean, supply power and OTA output headroom."""

import argparse
import os
import subprocess
import sys
from pathlib import Path
from time import sleep

from storvo import bench, measure, model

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


def deck(name, level, header, netlist, mode=1, outputs=False, loose=True):
    """The whole modulator at one DC level. wrdata keeps 16 digits, because the steps that restart at
    each decision breakpoint are shorter than the 1e-12 s that its default 9 digits resolve at 150 us."""
    speed = "fast" if mode else "slow"
    return bench.modulator_deck(
        f"Storvo in {speed} mode at {level:+g} of full scale", header, netlist,
        [f".param mode={mode}", f".param level={level}", ".param cycles=288"],
        bench.LOOSE if loose else [],
        [f"save {vectors(outputs)}", "run", "set numdgt=15", f"wrdata {name}.txt {vectors(outputs)}"])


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
    corners, _ = model.measure_corner(folder, header, netlist, vdd, modes=(1,), swings=False)
    corner = corners[1]
    means = model.dc_means(corner.values, corner.period, corner.effects(), [LEVELS[name] for name in levels])
    return dict(zip(levels, means))


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)


def run(mode, levels):
    """Concurrent ngspice processes, one per input level, then the figures of each. With all three
    levels in fast mode the model runs beside them, and model_err compares its means."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    limit = process_limit(len(levels))
    compare = mode == 1 and set(levels) == set(LEVELS)

    # RUNS AND RETRIES
    waiting = [(name, f"dc_{name}", True) for name in levels]
    running, finished, predicted = {}, {}, None
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                name, run_name, loose = waiting.pop(0)
                text = deck(run_name, LEVELS[name], header, netlist, mode, name == HEADROOM_LEVEL, loose)
                running[name] = (run_name, loose, start(folder, run_name, text))
            if predicted is None:
                predicted = model_means(folder / "model", header, netlist, vdd, levels) if compare else {}
            name = next((name for name, (_, _, process) in running.items() if process.poll() is not None), None)
            if name is None:
                sleep(1)
                continue
            run_name, loose, process = running.pop(name)
            log = (folder / f"{run_name}.log").read_text(errors="replace")
            if process.returncode != 0 and loose and bench.stall_time(log) is not None:
                waiting.append((name, f"dc_{name}_retry", False))
                continue
            if process.returncode != 0:
                raise RuntimeError(f"ngspice failed on {run_name}.sp")
            bench.check_log(folder / f"{run_name}.log")
            finished[name] = run_name
    except BaseException:
        for _, _, process in running.values():
            process.kill()
        raise

    errors = []
    for name in levels:
        run_name = finished[name]
        mean, power, room = summarize(folder / f"{run_name}.txt", mode, vdd, outputs=name == HEADROOM_LEVEL)
        print(f"retried_{name} = {int(run_name.endswith('_retry'))}")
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
