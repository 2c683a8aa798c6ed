"""Where in the clock cycle a transistor sine run's integrator peaks fall, and the peaks with the few
nanoseconds after each clock edge left out, from the run's sine.txt and summary.json."""

import json
import sys
from pathlib import Path

import numpy as np

from storvo import bench, measure, sine

GUARD = 5e-9


def main(folder):
    folder = Path(folder)
    summary = json.loads((folder / "summary.json").read_text())
    mode, record = summary["mode"], summary["record"]
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    time, (_, v1, v2) = measure.read_wrdata(folder / "sine.txt", columns=len(sine.TRACES))
    window = (time >= start + sine.DISCARD * period) & (time <= start + (sine.DISCARD + record) * period)
    phase = ((time - start) / period) % 1.0
    since_edge = (phase % 0.5) * period
    after_edge = since_edge < GUARD
    for name, trace in (("int1", v1), ("int2", v2)):
        index = np.flatnonzero(window)[np.argmax(np.abs(trace[window]))]
        calm = window & ~after_edge
        print(f"{name}: peak {np.abs(trace[index]):.4f} V at {phase[index] * period * 1e9:.2f} ns into its cycle; "
              f"{np.abs(trace[calm]).max():.4f} V with {GUARD * 1e9:.0f} ns after each clock edge left out")


if __name__ == "__main__":
    main(sys.argv[1])
