import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import rules  # noqa: E402

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, M5, TM2, IND = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0), (27, 0)


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, on top of a contacted tie and a Metal1 scrap far away."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    base = [(ACTIV, -200, -200, -199, -199), (PSD, -200.1, -200.1, -198.9, -198.9),
            (CONT, -199.58, -199.58, -199.42, -199.42), (M1, -199.7, -199.7, -199.3, -199.3)]
    for layer, x1, y1, x2, y2 in base + shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def result(path, rule):
    _, results = rules.measure(path)
    return {result.rule: result for result in results}[rule]


def verdict(path, rule):
    return result(path, rule).ok


# LU.b
def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 2, y + 0.5)]


@pytest.mark.parametrize("gap, ok", [(19.99, True), (20.01, False)])
def test_tie_distance_at_limit(tmp_path, gap, ok):
    # far corner of the N+ box sits gap um from the tie's edge, straight across
    path = write(tmp_path / "lu.gds", tie(0, 0) + nplus(1 + gap - 2, 0.25))
    assert verdict(path, "LU.b") is ok


def test_tie_distance_diagonal(tmp_path):
    # 14.6 um across and 14.6 um up is 20.6 um away, though each axis alone is within 20
    path = write(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, 15.5, 15.5, 15.6, 15.6)])
    assert verdict(path, "LU.b") is False


@pytest.mark.parametrize("left, right", [(13, 7), (7, 13)])
def test_tie_distance_reports_farthest(tmp_path, left, right):
    # N+ reaching left um beyond the tie's left edge and right um beyond its right edge
    path = write(tmp_path / "lu.gds", tie(0, 0) + nplus(-left, 0.25) + nplus(right - 1, 0.25))
    assert result(path, "LU.b").worst == "13.000 um"


def test_nplus_in_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "lu.gds", tie(0, 0) + nplus(60, 0) + [(NWELL, 59, -1, 63, 2)])
    assert verdict(path, "LU.b") is True


def test_uncontacted_pplus_is_no_tie(tmp_path):
    floating = [(ACTIV, 40, 0, 41, 1), (PSD, 39.9, -0.1, 41.1, 1.1)]
    path = write(tmp_path / "lu.gds", tie(0, 0) + floating + nplus(42, 0))
    assert verdict(path, "LU.b") is False


# WIDE-METAL SPACING
def lines(layer, width, length, space, thin=0.2):
    """A wide line and a thin one beside it, facing over the full length."""
    return [(layer, 0, 0, length, width), (layer, 0, width + space, length, width + space + thin)]


@pytest.mark.parametrize("rule, layer, width, length, space, thin, ok", [
    ("M1.e", M1, 0.305, 2.0, 0.215, 0.2, False),
    ("M1.e", M1, 0.305, 2.0, 0.22, 0.2, True),
    ("M1.e", M1, 0.3, 2.0, 0.18, 0.2, True),        # at the width limit, not wide
    ("M1.e", M1, 0.5, 1.0, 0.2, 0.2, True),         # at the run limit
    ("M1.e", M1, 0.5, 1.05, 0.2, 0.2, False),
    ("M2.e", M2, 0.395, 2.0, 0.235, 0.2, False),
    ("M2.e", M2, 0.395, 2.0, 0.24, 0.2, True),
    ("M5.e", M5, 1.0, 3.0, 0.235, 0.2, False),
    ("M5.e", M5, 1.0, 3.0, 0.24, 0.2, True),
    ("M3.f", M3, 10.5, 10.5, 0.595, 0.5, False),
    ("M3.f", M3, 10.5, 10.5, 0.6, 0.5, True),
    ("M3.e", M3, 10.5, 10.5, 0.595, 0.5, True),
    ("M3.f", M3, 10.0, 12.0, 0.3, 0.2, True),       # ten um is not very wide
    ("TM2.bR", TM2, 5.5, 51.0, 4.995, 2.0, False),
    ("TM2.bR", TM2, 5.5, 51.0, 5.0, 2.0, True),
])
def test_wide_space(tmp_path, rule, layer, width, length, space, thin, ok):
    path = write(tmp_path / "wide.gds", lines(layer, width, length, space, thin))
    assert verdict(path, rule) is ok


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_wide_space_reports_closest(tmp_path, first, second):
    apart = [(layer, x1 + 10, y1, x2 + 10, y2) for layer, x1, y1, x2, y2 in lines(M2, 0.5, 3.0, second)]
    path = write(tmp_path / "m2.gds", lines(M2, 0.5, 3.0, first) + apart)
    assert result(path, "M2.e").worst == "0.250 um"


def test_short_neighbour_beside_long_wide_line(tmp_path):
    # the run is where the two face each other, not the wide line's own length
    shapes = [(M2, 0, 0, 20, 0.5), (M2, 5, 0.7, 5.9, 0.9)]
    path = write(tmp_path / "m2.gds", shapes)
    assert verdict(path, "M2.e") is True


def test_notch_in_one_wide_line(tmp_path):
    # a U of one polygon: the arms face each other at 0.2 um over 2 um
    shapes = [(M2, 0, 0, 2.5, 0.5), (M2, 0, 0.5, 0.5, 2.5), (M2, 0.7, 0.5, 1.2, 2.5)]
    path = write(tmp_path / "m2.gds", shapes)
    assert verdict(path, "M2.e") is False


def test_topmetal2_inside_inductor(tmp_path):
    shapes = lines(TM2, 5.5, 51.0, 2.0, thin=2.0) + [(IND, -1, -1, 52, 12)]
    path = write(tmp_path / "tm2.gds", shapes)
    assert verdict(path, "TM2.bR") is True


# FILES
def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "clean.gds", tie(0, 0) + nplus(3, 0) + lines(M1, 0.4, 3.0, 0.3))
    assert rules.main([path]) == 0


def test_violation_fails(tmp_path):
    path = write(tmp_path / "bad.gds", tie(0, 0) + lines(M1, 0.4, 3.0, 0.2))
    assert rules.main([path]) == 1


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    assert rules.main([str(path)]) == 2


def test_missing_layer_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 5, 0.4))
    path = str(tmp_path / "metal_only.gds")
    layout.write(path)
    assert rules.main([path]) == 2
