import os
import re
from pathlib import Path

import numpy as np
import pytest

from storvo import offset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_1p20_27", "ss_1p08_85", "ss_1p08_m40", "ff_1p32_85")
PERIOD = offset.CLOCK_PERIOD
STEPS = offset.STEPS
FIRST_STEP = offset.FIRST_STEP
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
    assert [Path(path).name for path in includes[2:]] == ["breakpoints.inc", "cmp_offset.inc", "cmp_fixture.inc"]
    assert all(Path(path).is_file() for path in includes[2:])


def test_bench_runs_the_same_search():
    text = (ROOT / "benches" / "cmp_offset.sp").read_text()
    assert re.search(r"^\.param first_step=16m$", text, re.MULTILINE)
    assert FIRST_STEP == 16e-3
    assert re.search(rf"^\.param steps={STEPS}$", text, re.MULTILINE)
    assert re.findall(r"^\.include (\S+)", text, re.MULTILINE) == ["breakpoints.inc", "cmp_offset.inc",
                                                                   "cmp_fixture.inc"]


def test_step_window_matches_the_stimulus():
    text = (ROOT / "benches" / "cmp_offset.inc").read_text()
    values = dict(re.findall(r"^\.param (step_\w+)=\{?(?:trise\+tclk/2\+)?(\d+)n\}?$", text, re.MULTILINE))
    start = int(values["step_start"]) * 1e-9
    stop = start + (2 * int(values["step_edge"]) + int(values["step_flat"])) * 1e-9
    assert offset.STEP_WINDOW == pytest.approx((start, stop), abs=1e-12)


# SEARCH READING

def test_step_sizes():
    assert offset.step_sizes() == pytest.approx([16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3, 0.125e-3])
    assert offset.step_sizes().sum() == pytest.approx(31.875e-3)


def search_run(true_offset, gain=1.0, stop=STEPS + 0.4, settle=SETTLE):
    """Q and input difference of a comparator with this offset under the search. Q moves settle after
    each falling edge, and the input then moves gain times the step against Q."""
    start, end = offset.STEP_WINDOW
    level, q_knots, q_levels, diff_knots, diff_levels = 0.0, [0.0], [VDD / 2], [0.0], [0.0]
    for cycle in range(1, STEPS + 1):
        decision = 1.0 if level > true_offset else -1.0
        edge = cycle * PERIOD
        q_knots += [edge + settle - 0.5e-9, edge + settle + 0.5e-9]
        q_levels += [q_levels[-1], VDD if decision > 0 else 0.0]
        step = -gain * decision * FIRST_STEP * 0.5 ** (cycle - 1)
        diff_knots += [edge + start + 2e-9, edge + end - 2e-9]
        diff_levels += [level, level + step]
        level += step
    time = np.union1d(np.linspace(0, stop * PERIOD, 20 * STEPS), q_knots + diff_knots)
    time = time[time <= stop * PERIOD]
    return time, np.interp(time, q_knots, q_levels), np.interp(time, diff_knots, diff_levels)


@pytest.mark.parametrize("true_offset, decisions, final", [
    (3.3e-3, [-1, 1, 1, 1, -1, -1, 1, -1], 3.375e-3),
    (-2.2e-3, [1, -1, -1, -1, 1, -1, -1, -1], -2.125e-3),
    (-7.9e-3, [1, -1, -1, 1, 1, 1, 1, 1], -7.875e-3),
    (12.6e-3, [-1, 1, -1, -1, 1, 1, -1, 1], 12.625e-3),
    (0.05e-3, [-1, 1, 1, 1, 1, 1, 1, 1], 0.125e-3),
])
def test_search_of_known_offset(true_offset, decisions, final):
    time, q, diff = search_run(true_offset)
    found, levels = offset.search(time, q, diff, VDD)
    assert list(found) == decisions
    assert levels[0] == 0
    assert levels[-1] == pytest.approx(final, abs=1e-9)
    assert abs(levels[-1] - true_offset) <= 0.125e-3


def test_search_reaches_past_the_row():
    time, q, diff = search_run(-20.3e-3)
    _, levels = offset.search(time, q, diff, VDD)
    assert levels[-1] == pytest.approx(-20.375e-3, abs=1e-9)


@pytest.mark.parametrize("true_offset, message", [
    (35e-3, r"low at every decision, so the offset lies at or beyond \+31.88 mV"),
    (-40e-3, r"high at every decision, so the offset lies at or beyond -31.88 mV"),
])
def test_offset_beyond_reach(true_offset, message):
    time, q, diff = search_run(true_offset)
    with pytest.raises(ValueError, match=message):
        offset.search(time, q, diff, VDD)


@pytest.mark.parametrize("gain, message", [
    (2.0, r"cycle 1: the input moved \+32 mV where the search steps \+16 mV"),
    (0.5, r"cycle 1: the input moved \+8 mV where the search steps \+16 mV"),
    (-1.0, r"cycle 1: the input moved -16 mV where the search steps \+16 mV"),
])
def test_step_of_wrong_size_or_sign(gain, message):
    time, q, diff = search_run(5e-3, gain=gain)
    with pytest.raises(ValueError, match=message):
        offset.search(time, q, diff, VDD)


def test_q_late_for_the_step():
    time, q, diff = search_run(5e-3, settle=20e-9)
    with pytest.raises(ValueError, match="cycle 1: Q at 0.6 V and 0 V, not at one rail"):
        offset.search(time, q, diff, VDD)


def test_run_cut_short():
    time, q, diff = search_run(1e-3, stop=STEPS + 0.2)
    with pytest.raises(ValueError, match="cut short"):
        offset.search(time, q, diff, VDD)


def test_run_that_starts_late():
    time, q, diff = search_run(1e-3)
    keep = time > 0.6 * PERIOD
    with pytest.raises(ValueError, match="after the first decision"):
        offset.search(time[keep], q[keep], diff[keep], VDD)


# WRDATA OUTPUT

def write_run(path, true_offset):
    time, q, diff = search_run(true_offset)
    np.savetxt(path, np.column_stack([time, q, time, diff]), fmt="%.15e")


def test_offset_from_file(tmp_path):
    write_run(tmp_path / "offset_1.txt", -1.3e-3)
    assert offset.offset_from_file(tmp_path / "offset_1.txt", VDD) == pytest.approx(-1.375e-3, abs=1e-9)


def test_offset_from_garbled_file(tmp_path):
    write_run(tmp_path / "offset_1.txt", -1.3e-3)
    lines = (tmp_path / "offset_1.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "offset_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="offset_1.txt:101: garbled"):
        offset.offset_from_file(tmp_path / "offset_1.txt", VDD)


def test_offset_from_file_without_diff(tmp_path):
    time, q, _ = search_run(-1.3e-3)
    np.savetxt(tmp_path / "offset_1.txt", np.column_stack([time, q]), fmt="%.15e")
    with pytest.raises(ValueError, match="offset_1.txt:1: garbled line, 2 fields where 4 belong"):
        offset.offset_from_file(tmp_path / "offset_1.txt", VDD)


def test_offset_from_truncated_file(tmp_path):
    write_run(tmp_path / "offset_1.txt", -1.3e-3)
    lines = (tmp_path / "offset_1.txt").read_text().splitlines()
    (tmp_path / "offset_1.txt").write_text("\n".join(lines[:-40]) + "\n")
    with pytest.raises(ValueError, match="cut short"):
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
    assert offsets == pytest.approx([-2.125e-3] * 3, abs=1e-9)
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
