"""Add the resistor marker layers that Magic leaves out of its GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Magic writes pSD around every rppd and rhigh body and head, and the kit's PCells draw
# EXTBlock (and nSD on rhigh) on the same outline.
MARKS = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}


def mark(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in MARKS:
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"markers: {cell.name} has no pSD in {path}")
        for layer in MARKS[kind]:
            target = layout.layer(*layer)
            cell.shapes(target).insert(cell.shapes(psd))
        marked += 1
    if not marked:
        raise SystemExit(f"markers: no rppd or rhigh cell in {path}")
    layout.write(path)
    print(f"markers: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    mark(sys.argv[1])
