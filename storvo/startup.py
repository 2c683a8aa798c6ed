"""Start-up of the whole modulator: cycles until both OTA output common modes settle."""

import os
import sys

from storvo import bench, measure

CYCLES = 40             # the row's 32 and the 8-cycle tail that settle_cycles judges against
TOLERANCE = 0.01


def deck(name, header, netlist, mode, loose=True):
    """The whole modulator from its supply ramp at +0.25 of full scale, writing both output common modes.
    wrdata keeps 16 digits, since steps after a decision breakpoint are shorter than its default resolves."""
    speed = "fast" if mode else "slow"
    return bench.modulator_deck(
        f"Start-up of Storvo in {speed} mode", header, netlist,
        [f".param mode={mode}", ".param level=0.25", f".param cycles={CYCLES}"],
        bench.LOOSE if loose else [],
        ["save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)", "run",
         "let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2", "let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2",
         "set numdgt=15", f"wrdata {name}.txt cm1 cm2"])


def main():
    header, netlist, folder = bench.corner_files()
    mode = int(float(os.environ["SIGNOFF_MODE"]))
    name = bench.run_retried(folder, "startup", lambda run_name, loose: deck(run_name, header, netlist, mode, loose))
    time, traces = measure.read_wrdata(folder / f"{name}.txt", columns=2)
    cycles = measure.settle_cycles(time, traces, bench.clock_period(mode), bench.first_edge(mode), CYCLES, TOLERANCE)
    print(f"retried = {int(name.endswith('_retry'))}")
    print(f"settle_cycles = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"startup: {error}")
