"""Ideal-loop SNDR with the lead capacitor across Rz, for two values of Rdac2, over the loop scale.

python3 scripts/k2d_cz_sweep.py fast (or slow) prints one line per case and writes them to
build/k2d_cz/MODE.txt under the project's root; the record is runs/k2d_cz/, copied from there.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from storvo import ideal, spectrum  # noqa: E402

RECORD = 4096
TONES = (5, 6, 7)
LEVELS = (-6, -4, -3)


def loop(mode, scale, rdac2):
    fast = mode == "fast"
    period = 1 / (6.4e6 if fast else 1.6e6)
    bank = 1 if fast else 4
    stretch = 0.85 / scale
    values = {"rin1": 100e3, "rdac1": 100e3, "r2": 100e3, "rdac2": rdac2, "rz": 32.25e3,
              "c1": 7.35e-12 * bank, "c2": 3.68e-12 * bank, "cz": 0.6e-12,
              "rres_in": 150e3, "rres_shunt": 20e3, "rres_out": 1e6}
    values = {name: value * np.sqrt(stretch) for name, value in values.items()}
    return ideal.Loop.from_values(values, period)


def figures(model):
    rows = []
    for level in LEVELS:
        amplitude = ideal.REFERENCE * 10 ** (level / 20)
        for tone in TONES:
            run = ideal.simulate(model, RECORD + 32, amplitude, tone / (RECORD * model.period), window=(33, RECORD + 32))
            rows.append((level, spectrum.analyse(run.decisions[32:], tone).sndr_db, run.v2_peak))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("fast", "slow"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "k2d_cz",
                        help="folder for MODE.txt (default: build/k2d_cz under the project's root)")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / f"{args.mode}.txt", "w") as record:
        for line in sweep(args.mode):
            print(line, flush=True)
            record.write(line + "\n")
            record.flush()


def sweep(mode):
    for scale in (0.70, 0.85, 1.05):
        for rdac2 in (295e3, 278e3):
            for cz in (0.0, 0.6e-12):
                model = loop(mode, scale, rdac2)
                model = ideal.Loop(**{**vars(model), "cz": cz * np.sqrt(0.85 / scale)})
                rows = figures(model)
                means = [np.mean([r[1] for r in rows if r[0] == level]) for level in LEVELS]
                swing = max(r[2] for r in rows)
                yield (f"{mode} s={scale:.2f} rdac2={rdac2/1e3:.0f}k cz={cz*1e12:.1f}p: "
                       + " ".join(f"{level}dBFS {m:.2f}" for level, m in zip(LEVELS, means))
                       + f" peak mean {max(means):.2f} dB, v2 peak {swing:.3f} V")


if __name__ == "__main__":
    main()
