"""The model's peak SNDR with tones across the lower half of the band, on recorded block figures."""

import argparse
import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from storvo import bench, model

# tone sets, each a run of bins of the 16384-cycle record
SETS = [np.arange(5, 29), np.arange(29, 32), np.arange(32, 36), np.arange(36, 48)]
SINGLE = 41                     # about a third of the band
SEEDS = (1, 2, 3)


def peak(corner, tones, seed=1):
    # Tones above bin 31 have no harmonic in the lower half of the band, so harmonics are read across it.
    effects = replace(corner.effects(), seed=seed)
    return model.sweep(corner.values, corner.period, effects, model.AMPLITUDES_DBFS, tones, model.RECORD,
                       harmonic_reach=1).peak[0]


def kilohertz(period, tones):
    step = 1e-3 / (model.RECORD * period)
    low, high = tones[0] * step, tones[-1] * step
    return f"{low:.1f} kHz" if low == high else f"{low:.1f} to {high:.1f} kHz"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summaries", nargs="+", type=Path, help="model.json files of model runs")
    arguments = parser.parse_args()
    heads = [f"bins {tones[0]} to {tones[-1]}" for tones in SETS] + [f"bin {SINGLE}, seed {seed}" for seed in SEEDS]
    print(f"| Run | Mode | {' | '.join(heads)} |")
    print("|---|---|" + "---|" * len(heads))
    for path in arguments.summaries:
        summary = json.loads(path.read_text())
        for speed in summary["modes"]:
            corner = model.recorded_corner(summary, speed)
            figures = [peak(corner, tones) for tones in SETS]
            figures += [peak(corner, [SINGLE], seed) for seed in SEEDS]
            print(f"| {path.stem} | {speed} | {' | '.join(f'{x:.2f}' for x in figures)} |", flush=True)
    print()
    for speed, fast in (("fast", True), ("slow", False)):
        spans = [kilohertz(bench.clock_period(fast), tones) for tones in SETS + [[SINGLE]]]
        print(f"- {speed}: " + ", ".join(spans))


if __name__ == "__main__":
    main()
