import os
import re
from pathlib import Path

import numpy as np
import pytest

from storvo import offset

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt_1p20_27", "ss_1p08_85", "ss_1p08_m40", "ff_1p32_85")
PERIOD = offset.CLOCK_PERIOD
SPAN = offset.SPAN
CYCLES = offset.CYCLES
VDD = 1.2
SETTLE = 2e-9  # falling edge to Q crossing half the supply


# MISMATCH HEADERS

@pytest.mark.parametrize("corner", CORNERS)
def test_header_matches_sample_two(corner):
    text = (CASES / f"header_{corner}.spice").read_text()
    assert offset.mismatch_header(text, 2) == (CASES / f"header_{corner}_sample_2.spice").read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_lines_of_sample_seven(corner):
    text = (CASES / f"header_{corner}.spice").read_text()
    lines = offset.mismatch_header(text, 7).splitlines()
    assert lines[0] == f"* {corner} sample 7"
    libraries = [line for line in lines if line.startswith(".lib")]
    assert len(libraries) == 6
    for line in libraries:
        assert line.endswith("_mismatch") != ("cornerDIO.lib" in line)
    assert sum("seed=7 " in line for line in lines) == 1
    assert not any("seed=1" in line for line in lines)
    unchanged = [line for line in text.splitlines()[1:] if not line.startswith((".lib", ".option"))]
    assert all(line in lines for line in unchanged)


def test_sample_header_takes_a_new_seed():
    text = (CASES / "header_ss_1p08_m40_sample_2.spice").read_text()
    again = offset.mismatch_header(text, 11)
    assert again.splitlines()[0] == "* ss_1p08_m40 sample 11"
    assert again == offset.mismatch_header((CASES / "header_ss_1p08_m40.spice").read_text(), 11)


def test_header_without_seed_gets_one():
    text = (CASES / "header_tt_1p20_27.spice").read_text().replace("seed=1 ", "")
    assert offset.mismatch_header(text, 4).splitlines()[-1] == ".option seed=4"


@pytest.mark.parametrize("case, message", [
    ("header_nokit.spice", "no mismatch twin known for nokit.lib"),
    ("header_no_mos.spice", "no cornerMOSlv.lib"),
    ("header_statistical.spice", "section mos_tt_stat"),
])
def test_header_that_cannot_convert(case, message):
    with pytest.raises(ValueError, match=message):
        offset.mismatch_header((CASES / case).read_text(), 1)


def test_header_with_short_lib_line():
    text = (CASES / "header_tt_1p20_27.spice").read_text().replace(" res_typ", "")
    with pytest.raises(ValueError, match="expected '.lib FILE SECTION'"):
        offset.mismatch_header(text, 1)


@pytest.mark.parametrize("seed", [0, -3, 1.5, "2", True])
def test_header_with_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        offset.mismatch_header((CASES / "header_tt_1p20_27.spice").read_text(), seed)


def test_sections_exist_in_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's corner sections cannot be checked"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for library, sections in {**offset.MISMATCH_SECTIONS, **offset.KEPT_SECTIONS}.items():
        found = set(re.findall(r"^\.lib\s+(\S+)", (models / library).read_text(), re.MULTILINE | re.IGNORECASE))
        for section in sections:
            assert section in found
            assert (f"{section}_mismatch" in found) == (library in offset.MISMATCH_SECTIONS)


def test_header_vdd():
    assert offset.header_vdd((CASES / "header_ss_1p08_85.spice").read_text()) == 1.08
    with pytest.raises(ValueError, match="one '.param vdd='"):
        offset.header_vdd("* no supply\n.temp 27\n")


def test_offset_refuses_other_supply(tmp_path):
    with pytest.raises(ValueError, match="vdd = 1.2, not 1.08"):
        offset.comparator_offset(tmp_path, CASES / "header_tt_1p20_27.spice", "cells.spice", 1.08, 0.52, 3)


def test_offset_refuses_no_samples(tmp_path):
    with pytest.raises(ValueError, match="samples"):
        offset.comparator_offset(tmp_path, CASES / "header_tt_1p20_27.spice", "cells.spice", 1.2, 0.52, 0)


def test_deck_shares_the_fixture():
    text = offset.offset_deck("header.spice", "cells.spice", 0.52, "offset_1")
    includes = re.findall(r'^\.include "(\S+)"', text, re.MULTILINE)
    assert includes[:2] == ["header.spice", "cells.spice"]
    assert [Path(path).name for path in includes[2:]] == ["breakpoints.inc", "cmp_fixture.inc"]
    assert all(Path(path).is_file() for path in includes[2:])


# SWITCHING POINTS

def test_offset_arithmetic():
    assert offset.offset_from_switching(3.5e-3, 1.5e-3) == pytest.approx(2.5e-3)
    assert offset.offset_from_switching(-2.4e-3, -4.6e-3) == pytest.approx(-3.5e-3)
    assert offset.offset_from_switching(1.5e-3, 3.5e-3) == pytest.approx(2.5e-3)


def ramp(time):
    knots = [0, PERIOD, PERIOD * (1 + CYCLES), PERIOD * (1 + 2 * CYCLES)]
    return np.interp(time, knots, [-SPAN, -SPAN, SPAN, -SPAN])


def comparator_run(true_offset, start_high=False):
    """Q of a comparator that samples the ramp on each rising edge and moves 2 ns after the next falling edge."""
    stop = PERIOD * (1.5 + 2 * CYCLES)
    knots, levels = [0.0], [VDD if start_high else 0.0]
    for k in range(2 * CYCLES + 1):
        sample = PERIOD * (k + 0.5)
        move = sample + PERIOD / 2 + SETTLE - 0.5e-9
        knots += [move, move + 1e-9]
        levels += [levels[-1], VDD if ramp(sample) > true_offset else 0.0]
    time = np.union1d(np.linspace(0, stop, 40 * (2 * CYCLES + 2)), knots)
    return time, np.interp(time, knots, levels), ramp(time)


def expected_points(true_offset):
    samples = np.arange(2 * CYCLES + 1) * PERIOD + PERIOD / 2
    values = ramp(samples)
    turn = PERIOD * (1 + CYCLES)
    up = samples[(samples < turn) & (values > true_offset)][0]
    down = samples[(samples > turn) & (values <= true_offset)][0]
    lag = PERIOD / 2 + SETTLE
    return float(ramp(up + lag)), float(ramp(down + lag))


@pytest.mark.parametrize("true_offset", [3.3e-3, -4.6e-3, 0.2e-3, 9.9e-3, -10.2e-3])
def test_switching_points_of_known_offset(true_offset):
    time, q, diff = comparator_run(true_offset)
    up, down = offset.switching_points(time, q, diff, VDD)
    assert (up, down) == pytest.approx(expected_points(true_offset), abs=1e-7)
    assert offset.offset_from_switching(up, down) == pytest.approx(true_offset, abs=0.5e-3)


def test_switching_from_high_start():
    time, q, diff = comparator_run(-2e-3, start_high=True)
    up, down = offset.switching_points(time, q, diff, VDD)
    assert offset.offset_from_switching(up, down) == pytest.approx(-2e-3, abs=0.5e-3)


@pytest.mark.parametrize("true_offset, message", [
    (SPAN + 2e-3, "never rose"),
    (-SPAN - 2e-3, "Q is high"),
    (SPAN - 0.1e-3, "never rose"),
    (-SPAN + 0.1e-3, "never fell"),
])
def test_offset_beyond_span(true_offset, message):
    time, q, diff = comparator_run(true_offset)
    with pytest.raises(ValueError, match=message):
        offset.switching_points(time, q, diff, VDD)


def test_run_cut_short():
    time, q, diff = comparator_run(1e-3)
    keep = time < PERIOD * (1 + 1.5 * CYCLES)
    with pytest.raises(ValueError, match="cut short"):
        offset.switching_points(time[keep], q[keep], diff[keep], VDD)


# WRDATA OUTPUT

def write_run(path, true_offset):
    time, q, diff = comparator_run(true_offset)
    np.savetxt(path, np.column_stack([time, q, time, diff]), fmt="%.15e")


def test_offset_from_file(tmp_path):
    write_run(tmp_path / "offset_1.txt", -1.3e-3)
    assert offset.offset_from_file(tmp_path / "offset_1.txt", VDD) == pytest.approx(-1.0e-3, abs=1e-7)


def test_offset_from_garbled_file(tmp_path):
    write_run(tmp_path / "offset_1.txt", -1.3e-3)
    lines = (tmp_path / "offset_1.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "offset_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="offset_1.txt:101: garbled"):
        offset.offset_from_file(tmp_path / "offset_1.txt", VDD)


class FakeRuns:
    """Stands in for bench.run_deck: each deck stops with the log line given for it, or writes a run."""

    def __init__(self, failures):
        self.failures, self.decks = failures, []

    def __call__(self, folder, name, text):
        self.decks.append((name, re.search(r"reltol=(\S+)", text).group(1)))
        failure = self.failures.get(name)
        (Path(folder) / f"{name}.log").write_text(failure or "ok\n")
        if failure:
            raise RuntimeError(f"ngspice failed on {name}.sp, exit 1")
        write_run(Path(folder) / f"{name}.txt", -2.2e-3)
        return "ok\n"


def test_stalled_sample_runs_again(tmp_path, monkeypatch):
    runs = FakeRuns({"offset_2": "doAnalyses: TRAN:  Timestep too small; time = 4.9e-06\n"})
    monkeypatch.setattr(offset.bench, "run_deck", runs)
    offsets = offset.comparator_offset(tmp_path, CASES / "header_tt_1p20_27.spice", "cells.spice", 1.2, 0.52, 3)
    assert offsets == pytest.approx([-2e-3] * 3, abs=1e-7)
    assert runs.decks == [("offset_1", "5e-05"), ("offset_2", "5e-05"), ("offset_2_retry", "2e-05"),
                          ("offset_3", "5e-05")]
    assert "sample 2" in (tmp_path / "offset_2_header.spice").read_text().splitlines()[0]


def test_second_stall_fails(tmp_path, monkeypatch):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 4.9e-06\n"
    monkeypatch.setattr(offset.bench, "run_deck", FakeRuns({"offset_1": stall, "offset_1_retry": stall}))
    with pytest.raises(RuntimeError, match="offset_1_retry"):
        offset.comparator_offset(tmp_path, CASES / "header_tt_1p20_27.spice", "cells.spice", 1.2, 0.52, 2)


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    runs = FakeRuns({"offset_1": "Error: unknown subckt: cmp\n"})
    monkeypatch.setattr(offset.bench, "run_deck", runs)
    with pytest.raises(RuntimeError, match="offset_1.sp"):
        offset.comparator_offset(tmp_path, CASES / "header_tt_1p20_27.spice", "cells.spice", 1.2, 0.52, 2)
    assert runs.decks == [("offset_1", "5e-05")]


def test_offset_from_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run output"):
        offset.offset_from_file(tmp_path / "offset_1.txt", VDD)
