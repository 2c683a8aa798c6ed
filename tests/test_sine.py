import json

import numpy as np
import pytest

from storvo import bench, sine

VDD = 1.2


def write_run(path, record=4096, cycles=None, v1_peak=0.3, v2_peak=0.25):
    """wrdata of BS and both integrators: first-order decisions of the sine, swings of known peak."""
    period, start = bench.clock_period(1), bench.first_edge(1)
    total = sine.DISCARD + record
    cycles = total if cycles is None else cycles
    state, previous, rows = 0.0, -1.0, []
    for k in range(cycles + 1):
        phase = 2 * np.pi * sine.TONE_BIN * (k - sine.DISCARD) / record
        state += sine.amplitude() * np.sin(phase) - previous
        decision = 1.0 if state >= 0 else -1.0
        for part in (0.0, 0.6):
            time = start + (k + part) * period
            level = decision if part > 0.5 else previous
            rows.append((time, VDD if level > 0 else 0.0, time, v1_peak * np.sin(phase + part),
                         time, v2_peak * np.cos(phase + part)))
        previous = decision
    np.savetxt(path, rows)


def test_deck_sets_the_sine_after_the_testbench():
    text = sine.deck(1, 4096, 5, "header.spice", "netlist.spice")
    lines = text.splitlines()
    include = next(i for i, line in enumerate(lines) if line.endswith('modulator.inc"'))
    after = lines[include + 1 + len(bench.LOOSE):]
    assert after[0] == ".param amplitude=0.630957344"
    assert after[1] == ".param tone=7812.5"
    assert ".param cycles=4128" in lines


def test_retry_deck_keeps_the_testbench_settings():
    loose = sine.deck(0, 4096, 5, "header.spice", "netlist.spice").splitlines()
    include = next(i for i, line in enumerate(loose) if line.endswith('modulator.inc"'))
    assert loose[include + 1:include + 1 + len(bench.LOOSE)] == list(bench.LOOSE)
    tight = sine.deck(0, 4096, 5, "header.spice", "netlist.spice", loose=False)
    assert not any(line in tight for line in bench.LOOSE)


def test_tone_is_coherent_in_slow_mode():
    assert sine.tone_frequency(0, 4096, 5) * 4096 / 1.6e6 == pytest.approx(5)


def test_stall_time():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.3512e-04, timestep = 1.25e-21: trouble with node \"ibias\""
    assert bench.stall_time(log) == pytest.approx(1.3512e-4)
    assert bench.stall_time("Total analysis time (seconds) = 1234") is None


def test_figures_of_a_record(tmp_path):
    write_run(tmp_path / "sine.txt")
    figures = {}
    sine.transistor_figures(tmp_path / "sine.txt", 1, 4096, sine.TONE_BIN, VDD, figures)
    assert figures["int1_peak_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["int2_peak_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["signal_dbfs"] == pytest.approx(sine.AMPLITUDE_DBFS, abs=0.2)


def test_record_cut_short(tmp_path):
    write_run(tmp_path / "sine.txt", cycles=3000)
    figures = {}
    with pytest.raises(ValueError, match="cut short"):
        sine.transistor_figures(tmp_path / "sine.txt", 1, 4096, sine.TONE_BIN, VDD, figures)


def test_judge_in_both_directions():
    base = {"ideal_int1_peak_v": np.float64(0.3), "ideal_int2_peak_v": 0.3, "harmonic_dbc": np.float64(-85.0)}
    assert all(sine.judge({**base, "int1_peak_v": 0.34, "int2_peak_v": 0.26}).values())
    verdicts = sine.judge({**base, "int1_peak_v": 0.35, "int2_peak_v": 0.25, "harmonic_dbc": -79.0})
    assert verdicts == {"int1_swing": False, "int2_swing": False, "harmonic": False}
    json.dumps(verdicts)
