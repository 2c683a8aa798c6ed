"""Prints each row's values at tt_1p20_27 from a run's values.csv, beside which the README and the
datasheet give signoff's own worst value and corner from the same run's table.md."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

TYPICAL = "tt_1p20_27"


def main(folder):
    typical = defaultdict(list)
    with open(Path(folder) / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            if entry["where"].startswith(TYPICAL) and "sample" not in entry["where"]:
                at = entry["where"].removeprefix(TYPICAL).strip() or "-"
                typical[entry["row"]].append(f"{float(entry['value']):.4g} {entry['unit']} ({at})")
    for row, values in typical.items():
        print(f"| {row} | {', '.join(values)} |")


if __name__ == "__main__":
    main(sys.argv[1])
