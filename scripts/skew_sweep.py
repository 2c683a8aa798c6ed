"""Second harmonic of the ideal loop against the DAC's rise-fall skew, at a sine run's element values."""

import argparse
import json
from pathlib import Path

from storvo import bench, ideal, sine, spectrum


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summaries", nargs="+", type=Path, help="summary.json of each sine run")
    parser.add_argument("--skews", default="0,5,50,100,-50,-80", help="skews in ps")
    args = parser.parse_args()
    skews = [float(value) * 1e-12 for value in args.skews.split(",")]

    print("| Mode | Corner | Skew (ps) | SNDR (dB) | HD2 (dBc) |")
    print("|---|---|---|---|---|")
    for path in args.summaries:
        summary = json.loads(path.read_text())
        mode, record, tone_bin = summary["mode"], summary["record"], summary["tone_bin"]
        loop = ideal.Loop.from_values(summary["elements"], bench.clock_period(mode))
        amplitude = sine.amplitude() * ideal.REFERENCE
        frequency = sine.tone_frequency(mode, record, tone_bin)
        for skew in skews:
            run = ideal.simulate(loop, sine.DISCARD + record, amplitude, frequency, skew=skew)
            result = spectrum.analyse(run.decisions[sine.DISCARD:], tone_bin)
            name = "fast" if mode else "slow"
            print(f"| {name} | {summary['corner']} | {skew * 1e12:+.0f} | {result.sndr_db:.1f} "
                  f"| {spectrum.harmonic_dbc(result.power, 2, tone_bin):.1f} |")


if __name__ == "__main__":
    main()
