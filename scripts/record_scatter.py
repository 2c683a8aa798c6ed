"""Scatter of the ideal loop's sine-run figures from record to record, at a sine run's element values.

Each record nudges the amplitude by a part in a thousand, which leaves the tone alone but gives the
loop another trajectory. The figures are those that judge a transistor run: the largest harmonic and
each integrator's peak, the peaks as ratios to the record at the nominal amplitude.
"""

import argparse
import json
from pathlib import Path

import numpy as np

from storvo import bench, ideal, sine, spectrum


def scatter(summary, records):
    mode, record, tone_bin = summary["mode"], summary["record"], summary["tone_bin"]
    loop = ideal.Loop.from_values(summary["elements"], bench.clock_period(mode))
    frequency = sine.tone_frequency(mode, record, tone_bin)
    cycles = sine.DISCARD + record
    harmonics, peaks = [], []
    for k in range(records):
        amplitude = sine.amplitude() * ideal.REFERENCE * (1 + 1e-3 * k)
        run = ideal.simulate(loop, cycles, amplitude, frequency, window=(sine.DISCARD + 1, cycles))
        harmonics.append(spectrum.analyse(run.decisions[sine.DISCARD:], tone_bin).harmonic_dbc)
        peaks.append((run.v1_peak, run.v2_peak))
    peaks = np.array(peaks) / np.array(peaks[0])
    return np.array(harmonics), peaks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summaries", nargs="+", type=Path, help="summary.json of each sine run")
    parser.add_argument("--records", type=int, default=32)
    args = parser.parse_args()

    print("| Mode | Corner | Largest harmonic (dBc), min / median / max | Records above -80 dBc "
          "| Int1 peak ratio, min / max | Int2 peak ratio, min / max |")
    print("|---|---|---|---|---|---|")
    for path in args.summaries:
        summary = json.loads(path.read_text())
        harmonics, peaks = scatter(summary, args.records)
        name = "fast" if summary["mode"] else "slow"
        above = int((harmonics >= sine.HARMONIC_LIMIT_DBC).sum())
        print(f"| {name} | {summary['corner']} | {harmonics.min():.1f} / {np.median(harmonics):.1f} / "
              f"{harmonics.max():.1f} | {above} of {len(harmonics)} | {peaks[:, 0].min():.3f} / "
              f"{peaks[:, 0].max():.3f} | {peaks[:, 1].min():.3f} / {peaks[:, 1].max():.3f} |")


if __name__ == "__main__":
    main()
