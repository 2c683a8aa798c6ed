"""Spread of the model's peak SNDR over tone sets and noise seeds, on recorded block figures."""

import argparse
import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from storvo import model

SETS = 5
SEED = 11


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summaries", nargs="+", type=Path, help="model.json files of model runs")
    arguments = parser.parse_args()
    rng = np.random.default_rng(SEED)
    choices = [np.sort(rng.choice(np.arange(5, 32), model.TONES.size, replace=False)) for _ in range(SETS)]
    print("| Run | Mode | Peak SNDR, model's own tones (dB) | Peak SNDR over five other tone sets and seeds (dB) | Spread (dB) |")
    print("|---|---|---|---|---|")
    for path in arguments.summaries:
        summary = json.loads(path.read_text())
        for speed in summary["modes"]:
            corner = model.recorded_corner(summary, speed)
            effects = corner.effects()
            own = model.sweep(corner.values, corner.period, effects, model.AMPLITUDES_DBFS, model.TONES,
                              model.RECORD).peak[0]
            others = [model.sweep(corner.values, corner.period, replace(effects, seed=effects.seed + 1 + number),
                                  model.AMPLITUDES_DBFS, tones, model.RECORD).peak[0]
                      for number, tones in enumerate(choices)]
            spread = max(others + [own]) - min(others + [own])
            print(f"| {path.stem} | {speed} | {own:.2f} | {', '.join(f'{x:.2f}' for x in others)} | {spread:.2f} |")


if __name__ == "__main__":
    main()
