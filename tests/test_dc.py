import numpy as np
import pytest

from storvo import bench, dc

VDD = 1.2


def write_run(path, density_high=5, cycles=288, current=-250e-6):
    """A wrdata file of BS and i(vdd): density_high of every 8 cycles high after the start-up cycles."""
    period, start = bench.clock_period(1), bench.first_edge(1)
    rows = []
    for k in range(cycles + 1):
        high = k < 32 or (k - 32) % 8 < density_high
        for phase in (0.0, 0.55, 0.95):
            time = start + (k + phase) * period
            rows.append((time, VDD if high else 0.0, time, current))
    np.savetxt(path, rows)


def test_summary_known_mean_and_power(tmp_path):
    write_run(tmp_path / "run.txt")
    mean, power = dc.summarize(tmp_path / "run.txt", 1, VDD)
    assert mean == pytest.approx(0.25)
    assert power == pytest.approx(0.3)


def test_summary_negative_input(tmp_path):
    write_run(tmp_path / "run.txt", density_high=2)
    mean, _ = dc.summarize(tmp_path / "run.txt", 1, VDD)
    assert mean == pytest.approx(-0.5)


def test_summary_cut_short(tmp_path):
    write_run(tmp_path / "run.txt", cycles=200)
    with pytest.raises(ValueError, match="cut short"):
        dc.summarize(tmp_path / "run.txt", 1, VDD)


def test_summary_no_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        dc.summarize(tmp_path / "missing.txt", 1, VDD)


def test_failed_simulation_log(tmp_path):
    log = tmp_path / "dc_p025.log"
    log.write_text("Doing analysis at TEMP = 27\ndoAnalyses: TRAN:  Timestep too small; time = 3.9e-06\n")
    with pytest.raises(RuntimeError, match="Timestep too small"):
        dc.check_log(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "dc_p025.log"
    log.write_text("Doing analysis at TEMP = 27\nNo. of Data Rows : 15000\n")
    dc.check_log(log)


def test_deck_carries_level_and_corner_files():
    text = dc.deck("dc_p025", 0.25, "/run/header.spice", "/run/cells.spice")
    assert ".param level=0.25" in text and ".param mode=1" in text
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "wrdata dc_p025.txt v(bs) i(vdd)" in text
