#!/usr/bin/env python3
"""Markdown table of the row figures in signoff values.csv files, one column per corner and mode."""

import csv
import sys


def column_and_case(where):
    """Split 'CORNER mode=1 vcm=0.35' into the column 'CORNER fast' and the case 'vcm 0.35'."""
    corner, *settings = where.split()
    values = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not value:
            raise ValueError(f"crossings_table: unreadable condition {setting!r} in {where!r}")
        values[name] = value
    mode = values.pop("mode", None)
    column = corner if mode is None else f"{corner} {'fast' if float(mode) > 0.5 else 'slow'}"
    return column, ", ".join(f"{name} {value}" for name, value in values.items())


def table(lines):
    records = list(csv.DictReader(lines))
    if not records:
        raise ValueError("crossings_table: no figures")
    columns, cells, units = [], {}, {}
    for record in records:
        try:
            row, where, value, unit = record["row"], record["where"], float(record["value"]), record["unit"]
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"crossings_table: garbled record {record}") from error
        column, case = column_and_case(where)
        if column not in columns:
            columns.append(column)
        key = f"{row} ({case})" if case else row
        cells.setdefault(key, {})[column] = value
        units[key] = unit

    text = ["| Row | Unit | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for key, values in cells.items():
        figures = [f"{values[column]:.4g}" if column in values else "" for column in columns]
        text.append(f"| {key} | {units[key]} | " + " | ".join(figures) + " |")
    return "\n".join(text) + "\n"


def read(paths):
    lines = []
    for path in paths:
        with open(path, newline="") as values:
            text = values.readlines()
        if not text:
            raise ValueError(f"crossings_table: {path} is empty")
        if lines and text[0] != lines[0]:
            raise ValueError(f"crossings_table: {path} has other columns than {paths[0]}")
        lines += text if not lines else text[1:]
    return lines


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: crossings_table.py VALUES_CSV...")
    try:
        sys.stdout.write(table(read(sys.argv[1:])))
    except (ValueError, OSError) as error:
        sys.exit(str(error))
