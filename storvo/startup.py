"""Start-up of the whole modulator: cycles until both OTA output common modes settle."""

import os
import sys
from pathlib import Path

from storvo import bench, measure

CYCLES = 48
TOLERANCE = 0.01


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    mode = int(float(os.environ["SIGNOFF_MODE"]))
    time, traces = measure.read_wrdata(folder / "startup.txt", columns=2)
    cycles = measure.settle_cycles(time, traces, bench.clock_period(mode), bench.first_edge(mode), CYCLES, TOLERANCE)
    print(f"settle_cycles = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"startup: {error}")
