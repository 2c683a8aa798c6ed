import numpy as np
import pytest

from storvo import spectrum

# The noise sum over 512 band bins scatters by about 0.2 dB from seed to seed.
POINTS = 2 ** 16
BAND = POINTS // 128
TONE = 51
AMPLITUDE = 0.5
PERIOD = 1 / 6.4e6
START = 1e-6
VDD = 1.2


def sine_with_noise(sndr_db, tone=TONE, hd3_dbc=None, seed=3):
    """A sine of AMPLITUDE plus white noise whose share in the band gives sndr_db."""
    n = np.arange(POINTS)
    signal = AMPLITUDE * np.sin(2 * np.pi * tone * n / POINTS + 0.3)
    if hd3_dbc is not None:
        signal += AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(2 * np.pi * 3 * tone * n / POINTS)
    band_noise = AMPLITUDE ** 2 / 2 / 10 ** (sndr_db / 10)
    sigma = np.sqrt(band_noise * (POINTS / 2) / BAND)
    return signal + np.random.default_rng(seed).normal(0, sigma, POINTS)


def first_order_bits(cycles, tone, amplitude=0.5):
    """Decisions of an ideal first-order modulator for a coherent sine over `cycles` samples."""
    state, out = 0.0, []
    for k in range(cycles):
        state += amplitude * np.sin(2 * np.pi * tone * k / cycles) - (out[-1] if out else 0.0)
        out.append(1.0 if state >= 0 else -1.0)
    return np.array(out)


def write_record(path, decisions, first_cycle=33):
    """wrdata of BS alone: cycles before first_cycle held low, each decision held from mid-cycle."""
    levels = np.concatenate((-np.ones(first_cycle - 1), decisions))
    rows = []
    for k, value in enumerate(levels):
        for phase in (0.0, 0.52, 0.99):
            time = START + (k + phase) * PERIOD
            previous = levels[k - 1] if k else -1.0
            level = value if phase > 0.5 else previous
            rows.append((time, VDD if level > 0 else 0.0))
    np.savetxt(path, rows)


# KNOWN ANSWERS

def test_sndr_of_sine_in_white_noise():
    result = spectrum.analyse(sine_with_noise(70.0), TONE)
    assert result.sndr_db == pytest.approx(70.0, abs=0.5)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(AMPLITUDE), abs=0.01)
    assert result.noise_dbfs == pytest.approx(20 * np.log10(AMPLITUDE) - 70.0, abs=0.5)
    assert result.band_bins == BAND


def test_sndr_tracks_noise_power():
    low = spectrum.analyse(sine_with_noise(70.0), TONE).sndr_db
    high = spectrum.analyse(sine_with_noise(67.0), TONE).sndr_db
    assert low - high == pytest.approx(3.0, abs=0.5)


def test_third_harmonic():
    result = spectrum.analyse(sine_with_noise(90.0, hd3_dbc=-75.0), TONE)
    assert result.harmonic_order == 3
    assert result.harmonic_dbc == pytest.approx(-75.0, abs=0.3)
    assert result.sndr_db == pytest.approx(74.8, abs=0.3)


def test_harmonic_folds_at_half_the_rate():
    assert spectrum.folded_bin(3, 101, 1024) == 303
    assert spectrum.folded_bin(7, 101, 1024) == 1024 - 707
    assert spectrum.folded_bin(2, 512, 1024) == 0


def test_bitstream_record(tmp_path):
    cycles, tone = 4096, 5
    write_record(tmp_path / "bs.txt", first_order_bits(cycles, tone))
    result = spectrum.from_record(tmp_path / "bs.txt", PERIOD, START, 33, cycles, tone, threshold=VDD / 2)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.1)
    assert 30 < result.sndr_db < 60


# SIGNAL OFF ITS BIN

def test_tone_between_bins():
    with pytest.raises(ValueError, match="off its bin"):
        spectrum.analyse(sine_with_noise(70.0, tone=TONE + 0.5), TONE)


def test_harmonic_near_band_edge_left_out():
    result = spectrum.analyse(sine_with_noise(90.0, tone=101, hd3_dbc=-75.0), 101)
    assert result.harmonic_dbc < -85


def test_tone_above_quarter_band_refused():
    with pytest.raises(ValueError, match="no harmonic"):
        spectrum.analyse(sine_with_noise(70.0, tone=150), 150)


def test_tone_above_quarter_band_whole_reach():
    result = spectrum.analyse(sine_with_noise(70.0, tone=150, hd3_dbc=-70.0), 150, harmonic_reach=1)
    assert result.harmonic_order == 3
    assert result.harmonic_dbc == pytest.approx(-70.0, abs=0.5)
    assert result.sndr_db == pytest.approx(67.0, abs=0.5)


def test_harmonic_reach_not_a_fraction():
    for reach in (0, 1.5):
        with pytest.raises(ValueError, match="harmonic reach"):
            spectrum.analyse(sine_with_noise(70.0), TONE, harmonic_reach=reach)


def test_tone_elsewhere():
    with pytest.raises(ValueError, match="not the tone's bin"):
        spectrum.analyse(sine_with_noise(70.0, tone=TONE + 40), TONE)


def test_tone_bin_not_whole():
    with pytest.raises(ValueError, match="not a whole bin"):
        spectrum.analyse(sine_with_noise(70.0), TONE + 0.5)


def test_tone_outside_band():
    with pytest.raises(ValueError, match="inside the band"):
        spectrum.analyse(sine_with_noise(70.0, tone=BAND + 20), BAND + 20)


# BAD RECORDS

def test_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.from_record(tmp_path / "absent.txt", PERIOD, START, 33, 4096, 5, threshold=VDD / 2)


def test_record_cut_short(tmp_path):
    write_record(tmp_path / "bs.txt", first_order_bits(4096, 5)[:3000])
    with pytest.raises(ValueError, match="cut short"):
        spectrum.from_record(tmp_path / "bs.txt", PERIOD, START, 33, 4096, 5, threshold=VDD / 2)


def test_record_too_short_for_band():
    with pytest.raises(ValueError, match="fewer than"):
        spectrum.analyse(first_order_bits(512, 3), 3)


def test_garbled_record(tmp_path):
    write_record(tmp_path / "bs.txt", first_order_bits(4096, 5))
    lines = (tmp_path / "bs.txt").read_text().splitlines()
    lines[5000] = lines[5000][:12] + " x"
    (tmp_path / "bs.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        spectrum.from_record(tmp_path / "bs.txt", PERIOD, START, 33, 4096, 5, threshold=VDD / 2)


def test_stuck_record(tmp_path):
    write_record(tmp_path / "bs.txt", np.ones(4096))
    with pytest.raises(ValueError, match="stuck"):
        spectrum.from_record(tmp_path / "bs.txt", PERIOD, START, 33, 4096, 5, threshold=VDD / 2)


def test_not_finite():
    values = sine_with_noise(70.0)
    values[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        spectrum.analyse(values, TONE)
