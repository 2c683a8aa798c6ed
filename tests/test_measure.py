from pathlib import Path

import numpy as np
import pytest

from storvo import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 6.4e6
START = 1e-6
VDD = 1.2

# 5 of every 8 cycles high in the window, so the mean is exactly +0.25
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1]


def bitstream(cycles=288, startup=1, delay=2e-9, edge=1e-9):
    """BS that takes its cycle-k value a short delay after cycle k's falling clock edge."""
    values = [startup] * 32 + [PATTERN[k % 8] for k in range(cycles - 32)]
    time, level = [0.0], [VDD if values[0] > 0 else 0.0]
    for k, value in enumerate(values):
        change = START + (k + 0.5) * PERIOD + delay
        target = VDD if value > 0 else 0.0
        time += [change, change + edge, change + 0.3 * PERIOD]
        level += [level[-1], target, target]
    time.append(START + (cycles + 0.6) * PERIOD)
    level.append(level[-1])
    return np.array(time), np.array(level)


# READING WRDATA

def test_read_known_file():
    time, (bs, current) = measure.read_wrdata(CASES / "wrdata_small.txt", columns=2)
    assert time == pytest.approx([0, 1e-9, 2.5e-9, 3e-9, 5e-9], abs=1e-18)
    assert bs == pytest.approx([0, 1.2, 1.2, 0.6, 0])
    assert current == pytest.approx([-2e-4, -3.5e-4, -2.5e-4, -2e-4, -1e-4])


def test_read_garbled_line():
    with pytest.raises(ValueError, match="wrdata_garbled.txt:3: garbled"):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", columns=2)


def test_read_line_cut_mid_write(tmp_path):
    lines = (CASES / "wrdata_small.txt").read_text().splitlines()
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines[:3] + [lines[3][:30]]) + "\n")
    with pytest.raises(ValueError, match=":4: garbled"):
        measure.read_wrdata(path, columns=2)


def test_read_wrong_column_count():
    with pytest.raises(ValueError, match="garbled"):
        measure.read_wrdata(CASES / "wrdata_small.txt", columns=3)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run output"):
        measure.read_wrdata(tmp_path / "absent.txt", columns=2)


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        measure.read_wrdata(path, columns=2)


def test_read_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text((CASES / "wrdata_small.txt").read_text().replace("6.00000000e-01", "nan"))
    with pytest.raises(ValueError, match=":4: NaN"):
        measure.read_wrdata(path, columns=2)


# BITSTREAM MEAN

def test_mean_known_density():
    time, bs = bitstream()
    assert measure.bitstream_mean(time, bs, PERIOD, START, threshold=VDD / 2) == pytest.approx(0.25, abs=1e-12)


def test_mean_inverted_levels_flip_sign():
    time, bs = bitstream(startup=-1)
    inverted = VDD - bs
    assert measure.bitstream_mean(time, inverted, PERIOD, START, threshold=VDD / 2) == pytest.approx(-0.25, abs=1e-12)


def test_mean_sampled_after_falling_edge():
    # Sampled before its falling edge, cycle k reads cycle k-1's bit: start-up's +1 comes in and the last -1 goes
    time, bs = bitstream()
    assert measure.SAMPLE_PHASE > 0.5
    early = START + (np.arange(33, 289) - 1 + 0.25) * PERIOD
    wrong = np.where(np.interp(early, time, bs) > VDD / 2, 1, -1).mean()
    assert wrong == pytest.approx(0.25 + 2 / 256)
    assert measure.bitstream_mean(time, bs, PERIOD, START, threshold=VDD / 2) == pytest.approx(0.25, abs=1e-12)


def test_mean_slow_retiming():
    # a flip-flop 30 ns late still settles before the sample
    time, bs = bitstream(delay=30e-9)
    assert measure.bitstream_mean(time, bs, PERIOD, START, threshold=VDD / 2) == pytest.approx(0.25, abs=1e-12)


def test_mean_run_cut_short():
    time, bs = bitstream()
    keep = time < START + 287.5 * PERIOD
    with pytest.raises(ValueError, match="cut short"):
        measure.bitstream_mean(time[keep], bs[keep], PERIOD, START, threshold=VDD / 2)


def test_mean_stuck_comparator():
    time = np.linspace(0, START + 290 * PERIOD, 5000)
    for level in (0.0, VDD):
        with pytest.raises(ValueError, match="stuck"):
            measure.bitstream_mean(time, np.full_like(time, level), PERIOD, START, threshold=VDD / 2)


def test_mean_nan_in_trace():
    time, bs = bitstream()
    bs[len(bs) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.bitstream_mean(time, bs, PERIOD, START, threshold=VDD / 2)


# SUPPLY POWER

def two_level_current():
    """0.4 mA for 1 us on 10001 steps, then 0.1 mA on five coarse steps."""
    time = np.concatenate((np.linspace(0, 1e-6, 10001), [1.001e-6, 1.6e-6, 2.2e-6, 3.1e-6, 4e-6]))
    current = np.where(time <= 1e-6, 0.4e-3, 0.1e-3)
    return time, current


def expected_power_mw(t_start, t_stop):
    charge = 0.4e-3 * (1e-6 - t_start) + 0.25e-3 * 1e-9 + 0.1e-3 * (t_stop - 1.001e-6)
    return charge / (t_stop - t_start) * VDD * 1e3


def test_power_uneven_steps():
    time, current = two_level_current()
    power = measure.supply_power(time, current, VDD, 0.5e-6, 3.5e-6, drawn_sign=1)
    assert power == pytest.approx(expected_power_mw(0.5e-6, 3.5e-6), rel=1e-9)
    assert power == pytest.approx(0.18, rel=2e-3)


def test_power_source_convention():
    time, current = two_level_current()
    power = measure.supply_power(time, -current, VDD, 0.5e-6, 3.5e-6, drawn_sign=-1)
    assert power == pytest.approx(expected_power_mw(0.5e-6, 3.5e-6), rel=1e-9)


def test_power_wrong_sign_fails():
    time, current = two_level_current()
    with pytest.raises(ValueError, match="drawn_sign"):
        measure.supply_power(time, -current, VDD, 0.5e-6, 3.5e-6, drawn_sign=1)
    with pytest.raises(ValueError, match="drawn_sign"):
        measure.supply_power(time, current, VDD, 0.5e-6, 3.5e-6, drawn_sign=0)


def test_power_run_cut_short():
    time, current = two_level_current()
    with pytest.raises(ValueError, match="cut short"):
        measure.supply_power(time, current, VDD, 0.5e-6, 4.5e-6, drawn_sign=1)


def test_power_nan():
    time, current = two_level_current()
    current[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.supply_power(time, current, VDD, 0.5e-6, 3.5e-6, drawn_sign=1)


# START-UP SETTLING

def settling_trace(time_constant_cycles, start=0.3, final=0.55, ripple=0.05):
    """An exponential common-mode approach with a large sawtooth ripple locked to the clock."""
    time = np.sort(np.concatenate([np.linspace(START, START + 80 * PERIOD, 4001), START + np.arange(81) * PERIOD + 1e-10]))
    phase = ((time - START) / PERIOD) % 1
    settle = final + (start - final) * np.exp(-(time - START) / (time_constant_cycles * PERIOD))
    return time, settle + ripple * (phase - 0.5)


def test_settle_known_time_constant():
    # |0.25 exp(-k/4)| falls below 10 mV after k = 4 ln 25 = 12.9 cycles
    time, cm = settling_trace(4)
    assert measure.settle_cycles(time, [cm], PERIOD, START, 80, 0.01) in (12, 13)


def test_settle_ripple_is_averaged_out():
    time, cm = settling_trace(4, ripple=0.2)
    assert measure.settle_cycles(time, [cm], PERIOD, START, 80, 0.01) in (12, 13)


def test_settle_slowest_trace_decides_in_either_order():
    time, fast = settling_trace(2)
    _, slow = settling_trace(6)
    assert measure.settle_cycles(time, [fast, slow], PERIOD, START, 80, 0.01) == \
        measure.settle_cycles(time, [slow, fast], PERIOD, START, 80, 0.01) == \
        measure.settle_cycles(time, [slow], PERIOD, START, 80, 0.01)
    assert measure.settle_cycles(time, [fast], PERIOD, START, 80, 0.01) < measure.settle_cycles(time, [slow], PERIOD, START, 80, 0.01)


def test_settle_still_moving_fails():
    time, cm = settling_trace(4)
    cm = cm + 0.01 * (time - START) / PERIOD
    with pytest.raises(ValueError, match="still moving"):
        measure.settle_cycles(time, [cm], PERIOD, START, 80, 0.01)


def test_settle_run_cut_short():
    time, cm = settling_trace(4)
    with pytest.raises(ValueError, match="span"):
        measure.settle_cycles(time, [cm], PERIOD, START, 90, 0.01)


# OUTPUT HEADROOM

def test_headroom_known_file():
    # out2n reaches 0.16 V above ground, out2p 0.18 V below the supply
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    assert measure.headroom(time, outputs, VDD, 0, 4e-9) == pytest.approx(0.16)


def test_headroom_high_rail_decides_at_low_supply():
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    assert measure.headroom(time, outputs, 1.1, 0, 4e-9) == pytest.approx(0.08)


def test_headroom_either_order():
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    assert measure.headroom(time, outputs[::-1], VDD, 0, 4e-9) == measure.headroom(time, outputs, VDD, 0, 4e-9)


def test_headroom_window_edges_interpolated():
    # from 2.5 ns on, out2n starts at 0.205 V and only rises
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    assert measure.headroom(time, outputs, VDD, 2.5e-9, 4e-9) == pytest.approx(0.205)


def test_headroom_garbled_file():
    with pytest.raises(ValueError, match="wrdata_outputs_garbled.txt:3: garbled"):
        measure.read_wrdata(CASES / "wrdata_outputs_garbled.txt", columns=4)


def test_headroom_run_cut_short():
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    with pytest.raises(ValueError, match="cut short"):
        measure.headroom(time, outputs, VDD, 0, 5e-9)


def test_headroom_nan():
    time, outputs = measure.read_wrdata(CASES / "wrdata_outputs.txt", columns=4)
    outputs[2, 1] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.headroom(time, outputs, VDD, 0, 4e-9)
