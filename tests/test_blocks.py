import math
from pathlib import Path

import numpy as np
import pytest

from storvo import bench, blocks

CASES = Path(__file__).resolve().parent / "cases"


def sweep(gain, poles, zeros=()):
    frequency = blocks.frequencies()
    return frequency, blocks.transfer(frequency, gain, poles, zeros)


def write_response(path, gain, poles, capacitance):
    frequency, response = sweep(gain, poles)
    susceptance = 2 * math.pi * frequency * capacitance
    with open(path, "w") as out:
        for row in zip(frequency, response, susceptance):
            values = (row[0], row[1].real, row[0], row[1].imag, row[0], row[2])
            out.write(" ".join(f"{value:.10e}" for value in values) + "\n")


def fake_run(monkeypatch, case, decks):
    def run(folder, name, text):
        decks[name] = text
        return (CASES / case).read_text()
    monkeypatch.setattr(bench, "run_deck", run)


# POLE-ZERO FIT

def test_two_poles_come_back():
    fit = blocks.fit_amplifier(*sweep(500, (100e3, 60e6)), 200e-15)
    assert fit.gain == pytest.approx(500, rel=0.01)
    assert fit.poles_hz == pytest.approx((100e3, 60e6), rel=0.01)
    assert fit.zeros_hz == ()
    assert fit.input_capacitance == 200e-15
    assert fit.fit_error_db < 0.05 and fit.fit_error_deg < 0.5


def test_pole_far_past_the_span_is_left_out():
    # Unity gain is at 1 MHz, so the fit stops at 2 MHz, where 60 MHz costs under 2 degrees.
    fit = blocks.fit_amplifier(*sweep(500, (2e3, 60e6)), 200e-15)
    assert fit.gain == pytest.approx(500, rel=0.01)
    assert fit.poles_hz == pytest.approx((2e3,), rel=0.01)
    assert fit.zeros_hz == ()
    assert fit.fit_error_deg < 5


def test_right_half_plane_zero():
    fit = blocks.fit_amplifier(*sweep(400, (50e3, 30e6), (-80e6,)), 150e-15)
    assert fit.gain == pytest.approx(400, rel=0.01)
    assert fit.poles_hz == pytest.approx((50e3, 30e6), rel=0.01)
    assert fit.zeros_hz == pytest.approx((-80e6,), rel=0.01)


def test_left_half_plane_zero():
    fit = blocks.fit_amplifier(*sweep(400, (50e3, 30e6), (80e6,)), 150e-15)
    assert fit.poles_hz == pytest.approx((50e3, 30e6), rel=0.01)
    assert fit.zeros_hz == pytest.approx((80e6,), rel=0.01)


def test_unity_gain_and_response_of_a_fit():
    fit = blocks.Amplifier(1000.0, (1e3,), (), 1e-13, 0.0, 0.0)
    assert fit.unity_gain_hz() == pytest.approx(1e6, rel=1e-3)
    assert fit.response([1e3])[0] == pytest.approx(500 - 500j)


def test_resonance_has_no_fit():
    frequency, response = sweep(500, (20e3,))
    peak = 20e6
    response = response / (1 + 1j * frequency / (10 * peak) - (frequency / peak) ** 2)
    with pytest.raises(ValueError, match="no fit"):
        blocks.fit_amplifier(frequency, response, 200e-15)


def test_inverting_gain_is_refused():
    frequency, response = sweep(500, (100e3, 60e6))
    with pytest.raises(ValueError, match="inverting"):
        blocks.fit_amplifier(frequency, -response, 200e-15)


def test_sweep_short_of_twice_unity_gain_is_refused():
    frequency, response = sweep(500, (100e3, 60e6))
    keep = frequency < 50e6
    with pytest.raises(ValueError, match="twice the unity-gain"):
        blocks.fit_amplifier(frequency[keep], response[keep], 200e-15)


def test_gain_that_never_reaches_one_is_refused():
    frequency, response = sweep(500, (100e3, 60e6))
    with pytest.raises(ValueError, match="does not fall through 1"):
        blocks.fit_amplifier(frequency, 1e6 * response, 200e-15)


def test_bad_values_are_refused():
    frequency, response = sweep(500, (100e3, 60e6))
    with pytest.raises(ValueError, match="input capacitance"):
        blocks.fit_amplifier(frequency, response, -1e-15)
    response[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        blocks.fit_amplifier(frequency, response, 200e-15)


# OTA OUTPUT

def test_response_file_reads_back(tmp_path):
    write_response(tmp_path / "ota.txt", 500, (30e3, 6e6), 200e-15)
    frequency, gain, capacitance = blocks.read_response(tmp_path / "ota.txt")
    assert frequency[0] == pytest.approx(100) and frequency[-1] == pytest.approx(1e9)
    assert gain == pytest.approx(blocks.transfer(frequency, 500, (30e3, 6e6), ()), rel=1e-9)
    assert capacitance == pytest.approx(200e-15, rel=1e-6)


def test_garbled_response_file_is_refused():
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_response(CASES / "ota_response_garbled.txt")


def test_short_response_file_is_refused():
    with pytest.raises(ValueError, match="100 points"):
        blocks.read_response(CASES / "ota_response_short.txt")


def test_missing_response_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.read_response(tmp_path / "ota1_mode1.txt")


def test_stage_two_deck_carries_the_comparator():
    first = blocks.ota_deck(1, 1, "header.spice", "cells.spice", "ota1_mode1.txt")
    second = blocks.ota_deck(2, 0, "header.spice", "cells.spice", "ota2_mode0.txt")
    assert "integ1.spice" in first and "xcmp" not in first and "{1*vdd}" in first
    assert "integ2.spice" in second and "xcmp vdd 0 outp outn" in second and "{0*vdd}" in second


# BENCH DECKS AND PRINTED VALUES

def test_common_mode_from_bias_deck(monkeypatch, tmp_path):
    decks = {}
    fake_run(monkeypatch, "vcm.log", decks)
    assert blocks.common_mode(tmp_path, "header.spice", "cells.spice", 0) == pytest.approx(0.51817209829)
    deck = decks["vcm_mode0"]
    assert ".param mode=0\n" in deck and ".param vdd" not in deck
    assert deck.index('.include "header.spice"') < deck.index("xbias")


def test_garbled_common_mode_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, "vcm_garbled.log", {})
    with pytest.raises(ValueError, match="garbled"):
        blocks.common_mode(tmp_path, "header.spice", "cells.spice", 1)


@pytest.mark.parametrize("case, rise, fall", [
    ("dac_delay_rise_later.log", 593.6e-12, 593.1e-12),
    ("dac_delay_fall_later.log", 590.1e-12, 590.8e-12),
])
def test_dac_delays(monkeypatch, tmp_path, case, rise, fall):
    decks = {}
    fake_run(monkeypatch, case, decks)
    timing = blocks.dac_delay(tmp_path, "header.spice", "cells.spice", 1.08, 0.35)
    assert (timing.rise_s, timing.fall_s) == pytest.approx((rise, fall), rel=1e-9)
    deck = decks["dac_delay"]
    assert ".param vdd=1.08\n" in deck and ".param vcm=0.35\n" in deck
    assert f'.include "{blocks.BENCHES / "cmp_fixture.inc"}"' in deck
    assert deck.index("print rise_s") < deck.index(".endc")


def test_dac_delays_must_match_the_skew(monkeypatch, tmp_path):
    fake_run(monkeypatch, "dac_delay_disagree.log", {})
    with pytest.raises(ValueError, match="disagree"):
        blocks.dac_delay(tmp_path, "header.spice", "cells.spice", 1.2, 0.45)


def test_step_a_cycle_late_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, "dac_delay_wrong_way.log", {})
    with pytest.raises(ValueError, match="half a clock period"):
        blocks.dac_delay(tmp_path, "header.spice", "cells.spice", 1.2, 0.45)


def test_missing_printed_value_is_refused():
    with pytest.raises(ValueError, match="0 printed values"):
        blocks.printed("rise_s = 5.9e-10\n", "fall_s")
    with pytest.raises(ValueError, match="nan"):
        blocks.printed("fall_s = nan\n", "fall_s")


def test_deck_without_the_parameter_is_refused():
    with pytest.raises(ValueError, match="no tstep line"):
        blocks.bench_deck("dac_skew", "header.spice", "cells.spice", {"tstep": 1e-12})


# RESET KICK

def write_kick(path, mode, lift, level=0.25, cycles=blocks.KICK_CYCLES, sign=1):
    """v2 at level, lifted by lift of itself from 1 ns to 4 ns after each falling edge."""
    period = bench.clock_period(mode)
    time = np.arange(0, cycles * period + 2 * blocks.RESET_WINDOW, 0.1e-9)
    since = time % period
    lifted = (time > period) & (since > 1.5e-9) & (since < 4.5e-9)
    v2 = sign * level * np.where(lifted, 1 + lift, 1.0)
    np.savetxt(path, np.column_stack([time, v2]))


@pytest.mark.parametrize("mode, sign", [(1, 1), (0, 1), (1, -1)])
def test_reset_kick_reads_its_lift(tmp_path, mode, sign):
    write_kick(tmp_path / "kick.txt", mode, 0.12, sign=sign)
    assert blocks.read_kick(tmp_path / "kick.txt", mode) == pytest.approx(0.12, abs=1e-9)


def test_reset_kick_of_a_quiet_output_is_zero(tmp_path):
    write_kick(tmp_path / "kick.txt", 1, 0.0)
    assert blocks.read_kick(tmp_path / "kick.txt", 1) == pytest.approx(0.0, abs=1e-12)


def test_reset_kick_cut_short_is_refused(tmp_path):
    write_kick(tmp_path / "kick.txt", 1, 0.12, cycles=blocks.KICK_CYCLES - 1)
    with pytest.raises(ValueError, match="cut short"):
        blocks.read_kick(tmp_path / "kick.txt", 1)


def test_reset_kick_off_its_level_is_refused(tmp_path):
    write_kick(tmp_path / "kick.txt", 1, 0.12, level=0.02)
    with pytest.raises(ValueError, match="not near"):
        blocks.read_kick(tmp_path / "kick.txt", 1)


def test_garbled_reset_kick_file_is_refused(tmp_path):
    (tmp_path / "kick.txt").write_text("1e-9 0.25\n2e-9 nan\n")
    with pytest.raises(ValueError):
        blocks.read_kick(tmp_path / "kick.txt", 1)


def test_kick_deck_holds_the_level_and_leaks():
    text = blocks.kick_deck(1, "/run/header.spice", "/run/cells.spice", "kick.txt")
    level = blocks.KICK_OUTPUT * blocks.KICK_LEAK_RATIO
    assert f"vinp inp ref {-level / 2:.6g}" in text and f"vinn inn ref {level / 2:.6g}" in text
    assert "rleakp sumn xint.zp 1meg" in text and "xcmp vdd 0 outp outn clk q qb cmp" in text
    assert text.index("set numdgt=15") < text.index("wrdata kick.txt v2")
