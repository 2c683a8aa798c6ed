#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a finished GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS numbers from the kit's KLayout layer table (drawing purpose unless named)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Without these the two rules have nothing to stand on, so a file that lacks one is refused
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, "Metal1": METALS["Metal1"]}

# RULES
# SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2
TIE_REACH = 20.0


@dataclass
class Spacing:
    rule: str
    metal: str
    width: float          # a line counts as wide above this
    run: float            # over a parallel run above this
    space: float          # needs at least this much space
    outside_inductor: bool = False


SPACINGS = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACINGS += [Spacing(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                 Spacing(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, outside_inductor=True))


class Unreadable(Exception):
    pass


@dataclass
class Result:
    rule: str
    worst: str
    limit: str
    where: str
    ok: bool


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unreadable(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise Unreadable(f"{path}: cell {top.name} is empty")
    missing = [name for name, layer in REQUIRED.items() if region(layout, top, layer).is_empty()]
    if missing:
        raise Unreadable(f"{path}: no {', '.join(missing)} in cell {top.name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return f"{value * layout.dbu:.3f} um"


def place(layout, box):
    centre = box.center()
    return f"at ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f})"


# LU.b
def disc(radius):
    # 512 sides keep the figure within 1 nm of the true distance, under the 5 nm grid
    sides = 512
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius))


def latchup(layout, top):
    bounds = db.Region(top.bbox().enlarged(1, 1))
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = bounds - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).interacting(region(layout, top, CONT))
    limit = f"<= {TIE_REACH:.3f} um"
    if nplus.is_empty():
        return Result("LU.b", "no N+ area", limit, "", True)
    if ties.is_empty():
        return Result("LU.b", "no substrate tie", limit, place(layout, nplus.bbox()), False)

    # bisection on the largest distance from N+ to the nearest tie
    span = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(span.width(), span.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    far = uncovered(nplus, ties, low)
    reach = round(TIE_REACH / layout.dbu)
    ok = uncovered(nplus, ties, reach).is_empty()
    return Result("LU.b", um(layout, high), limit, place(layout, far.bbox()) if not far.is_empty() else "", ok)


# WIDE-METAL SPACING
def line_key(edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x)


def position(edge, key):
    dx, dy, _ = key
    return dx * edge.p1.x + dy * edge.p1.y, dx * edge.p2.x + dy * edge.p2.y


def index_edges(edges):
    table = {}
    for edge in edges.each():
        key = line_key(edge)
        table.setdefault(key, []).append(position(edge, key))
    return table


def wide_run(edge, table):
    """Length of the edge that lies on the outline of a wide part."""
    key = line_key(edge)
    start, end = position(edge, key)
    scale = math.hypot(key[0], key[1])
    total = 0
    for low, high in table.get(key, ()):
        total += max(0, min(end, high) - max(start, low))
    return total / scale


def spacing(layout, top, rule):
    metal = region(layout, top, METALS[rule.metal])
    source = metal - region(layout, top, IND) if rule.outside_inductor else metal
    half = round(rule.width / layout.dbu) // 2
    wide = source.sized(-half).sized(half).merged()
    limit = f">= {rule.space:.3f} um"
    if metal.is_empty():
        return Result(rule.rule, f"no {rule.metal}", limit, "", True)
    if wide.is_empty():
        return Result(rule.rule, "no wide line", limit, "", True)

    # Every facing pair within twice the limit, notches included, then kept where one side is
    # the outline of a wide part over more than the run.
    window = round(2 * rule.space / layout.dbu)
    run = round(rule.run / layout.dbu)
    table = index_edges(wide.edges())
    pairs = metal.space_check(window, False, db.Metrics.Projection, None, None, None)
    worst = None
    for pair in pairs.each():
        beside = max(wide_run(pair.first, table), wide_run(pair.second, table))
        if beside > run and (worst is None or pair.distance() < worst.distance()):
            worst = pair
    if worst is None:
        return Result(rule.rule, f"none under {um(layout, window)}", limit, "", True)
    ok = worst.distance() >= round(rule.space / layout.dbu)
    return Result(rule.rule, um(layout, worst.distance()), limit, place(layout, worst.bbox()), ok)


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    results = [latchup(layout, top)]
    results += [spacing(layout, top, rule) for rule in SPACINGS]
    return top.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure, when the file has more than one top cell")
    args = parser.parse_args(argv)
    try:
        name, results = measure(args.gds, args.top)
    except Unreadable as error:
        print(f"rules: can't read {error}", file=sys.stderr)
        return 2
    print(f"{'rule':8} {'worst':22} {'limit':14} {'verdict':8} where   ({name}, {args.gds})")
    for result in results:
        print(f"{result.rule:8} {result.worst:22} {result.limit:14} {'pass' if result.ok else 'FAIL':8} {result.where}")
    failed = [result.rule for result in results if not result.ok]
    print(f"rules: {len(failed)} violated{': ' + ' '.join(failed) if failed else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
