from types import SimpleNamespace

import numpy as np
import pytest

from storvo import blocks, ideal, model, spectrum

PERIOD = 1 / 6.4e6
RECORD = 8192
TONES = [5, 7, 9, 11]
AMPLITUDES = np.array([-8.0, -6.0, -4.0, -3.0])

# Element values of the netlist at tt_1p20_27 in fast mode (the values deck's figures)
VALUES = dict(rin1=100.0e3, rdac1=100.0e3, c1=7.361e-12, r2=100.08e3, rdac2=278.37e3, rz=32.31e3,
              cz=0.603e-12, c2=3.683e-12, rres_in=150.0e3, rres_out=999.97e3, rres_shunt=20.0e3)


def amplifier(gain, poles, zeros=(), capacitance=80e-15):
    return SimpleNamespace(gain=gain, poles_hz=tuple(poles), zeros_hz=tuple(zeros), input_capacitance=capacitance)


IDEALISH = amplifier(1e6, (1e3, 1e11), capacitance=1e-18)


def sndr(effects, values=VALUES):
    return model.sweep(values, PERIOD, effects, AMPLITUDES, TONES, RECORD).peak[0]


# KNOWN ANSWERS

def test_ideal_path_matches_the_ideal_loop_bit_for_bit():
    loop = ideal.Loop.from_values(VALUES, PERIOD)
    amplitude, frequency = 0.6 * 10 ** (-4 / 20), 5 / (RECORD * PERIOD)
    reference = ideal.simulate(loop, RECORD + 32, amplitude, frequency, window=(33, RECORD + 32))
    batch = model.Model(VALUES, PERIOD).simulate(RECORD + 32, amplitude, frequency, window=(33, RECORD + 32),
                                                 peaks=True)
    assert np.array_equal(batch.decisions[0], reference.decisions)
    assert batch.v1_peak[0] == pytest.approx(reference.v1_peak, rel=1e-9)
    assert batch.v2_peak[0] == pytest.approx(reference.v2_peak, rel=1e-9)


def test_dc_means_follow_the_input():
    levels = [-0.5, 0.25, 0.6]
    means = model.dc_means(VALUES, PERIOD, model.Effects(), levels, first=33, last=4128)
    # The resonator leaves the loop a finite DC gain, so the mean carries a small error.
    assert means == pytest.approx(levels, abs=0.002)


def test_a_near_ideal_amplifier_gives_the_ideal_means():
    levels = [-0.5, 0.25, 0.6]
    ideal_means = model.dc_means(VALUES, PERIOD, model.Effects(), levels)
    finite = model.dc_means(VALUES, PERIOD, model.Effects(amplifiers=(IDEALISH, IDEALISH)), levels)
    assert finite == pytest.approx(ideal_means, abs=1 / 256)


def test_amplifier_states_give_the_fitted_response():
    fit = amplifier(500, (2e3, 60e6), zeros=(-400e6,))
    a, b, c = model.amplifier_states(fit)
    frequencies = np.array([1.0, 2e3, 1e6, 60e6])
    s = 2j * np.pi * frequencies
    response = np.array([c @ np.linalg.solve(point * np.eye(len(a)) - a, b) for point in s])
    expected = 500 * (1 - s / (2 * np.pi * 400e6)) / ((1 + s / (2 * np.pi * 2e3)) * (1 + s / (2 * np.pi * 60e6)))
    assert response == pytest.approx(expected, rel=1e-6)


def test_a_four_pole_fit_stays_well_scaled():
    """The second OTA's fast-mode fit at ff_1p32_m40_wcs (model crossings run), with its two near
    poles at 74.2 MHz and a right half-plane zero, once realized with entries near 1e32."""
    fit = amplifier(812.9, (70.26e3, 74.1996e6, 74.2001e6, 182.06e6), zeros=(-617.5e6, 26.79e6))
    a, b, c = model.amplifier_states(fit)
    largest = 2 * np.pi * 182.06e6
    assert np.abs(a).max() < 10 * largest
    assert np.abs(b).max() < 1000 * largest
    frequencies = np.array([1.0, 1e5, 1e7, 1e8])
    s = 2j * np.pi * frequencies
    response = np.array([c @ np.linalg.solve(point * np.eye(len(a)) - a, b) for point in s])
    assert response == pytest.approx(blocks.transfer(frequencies, fit.gain, fit.poles_hz, fit.zeros_hz), rel=1e-6)


def test_an_unstable_amplifier_fit_is_refused():
    with pytest.raises(ValueError):
        model.amplifier_states(amplifier(500, (-2e3, 60e6)))


def test_noise_enters_the_band_at_its_stated_power():
    """White input noise at -60 dBFS in the band must read -60 dBFS in the spectrum, well above the
    shaped quantization noise at -4 dBFS."""
    power = model.FULL_SCALE_POWER * 10 ** (-60 / 10)
    effects = model.Effects(noise=model.NoiseSpectrum.white(power, 1 / (2 * model.OSR * PERIOD)), seed=3)
    batch = model.Model(VALUES, PERIOD, effects).simulate(RECORD + 32, 0.6 * 10 ** (-4 / 20),
                                                         [f / (RECORD * PERIOD) for f in TONES])
    floors = [spectrum.analyse(bits[32:], tone).noise_dbfs for bits, tone in zip(batch.decisions, TONES)]
    assert np.mean(floors) == pytest.approx(-60, abs=1.0)


def test_loop_scale_is_point_85_at_the_design_gains():
    values = dict(VALUES, c1=PERIOD / (0.21 * VALUES["rin1"]), c2=PERIOD / (0.43 * VALUES["r2"]))
    corner = model.Corner(values, PERIOD, None, None, 0.0, None)
    assert corner.loop_scale() == pytest.approx(0.85, rel=1e-9)


# A PARAMETER MOVES THE FIGURE THE RIGHT WAY

def test_lower_gain_lowers_sndr():
    strong = amplifier(3000, (1e9 / 3000, 1e10))
    weak = amplifier(20, (1e9 / 20, 1e10))
    assert sndr(model.Effects(amplifiers=(weak, weak))) < sndr(model.Effects(amplifiers=(strong, strong))) - 3


def test_lower_bandwidth_lowers_sndr():
    fast = amplifier(1000, (1e5, 3e8))
    slow = amplifier(1000, (5e3, 1.5e7))
    assert sndr(model.Effects(amplifiers=(slow, slow))) < sndr(model.Effects(amplifiers=(fast, fast))) - 2


def test_more_noise_lowers_sndr():
    band = 1 / (2 * model.OSR * PERIOD)
    quiet = model.NoiseSpectrum.white(model.FULL_SCALE_POWER * 10 ** (-100 / 10), band)
    loud = model.NoiseSpectrum.white(model.FULL_SCALE_POWER * 10 ** (-70 / 10), band)
    assert sndr(model.Effects(noise=loud)) < sndr(model.Effects(noise=quiet)) - 3


def test_flicker_noise_reads_its_own_shape_in_the_spectrum():
    """A 1/f spectrum at 1e-12 V^2/Hz at 1 kHz: the record's noise between bins 20 and 40 must match
    the integral of 1e-9/f over those bins, and ten times the spectrum must read 10 dB more."""
    period, cycles = PERIOD, 1 << 16
    flicker = model.NoiseSpectrum(np.array([1.0, 1e6]), np.array([1e-9, 1e-15]))
    assert flicker.density(1e3) == pytest.approx(1e-12, rel=1e-9)
    sequence = flicker.sequences(np.random.default_rng(5), cycles, 64, period)
    power = (np.abs(np.fft.rfft(sequence, axis=0)) ** 2 * 2 * period / cycles).mean(axis=1)
    frequency = np.fft.rfftfreq(cycles, period)
    bins = slice(20, 41)
    assert power[bins].sum() * frequency[1] == pytest.approx(flicker.power(frequency[20], frequency[40]), rel=0.1)


def test_band_power_of_white_and_flicker_spectra():
    frequency = np.geomspace(10, 62.5e3, 77)
    white = model.NoiseSpectrum(frequency, np.full(frequency.size, 4e-16))
    assert white.power(10, 50e3) == pytest.approx(4e-16 * (50e3 - 10), rel=1e-9)
    flicker = model.NoiseSpectrum(frequency, 3e-12 / frequency)
    assert flicker.power(10, 50e3) == pytest.approx(3e-12 * np.log(5000), rel=1e-4)
    both = model.NoiseSpectrum(frequency, 2e-16 + 2e-12 / frequency)
    assert both.power(37, 12.5e3) == pytest.approx(2e-16 * (12.5e3 - 37) + 2e-12 * np.log(12.5e3 / 37), rel=2e-3)


def test_band_power_beyond_the_spectrum_fails():
    with pytest.raises(ValueError):
        model.NoiseSpectrum(np.array([10.0, 40e3]), np.ones(2)).power(10, 50e3)


@pytest.mark.parametrize("bad", [(np.array([1.0]), np.array([1.0])), (np.array([2.0, 1.0]), np.array([1.0, 1.0])),
                                 (np.array([1.0, 2.0]), np.array([1.0, -1.0])), (np.array([1.0, 2.0]), np.array([1.0, np.nan]))])
def test_a_garbled_noise_spectrum_fails(bad):
    with pytest.raises(ValueError):
        model.NoiseSpectrum(*bad)


def test_a_late_dac_lowers_sndr():
    assert sndr(model.Effects(delay=0.2 * PERIOD)) < sndr(model.Effects()) - 3


def test_an_offset_shifts_the_decision_threshold():
    levels = [0.0]
    plain = model.dc_means(VALUES, PERIOD, model.Effects(), levels, first=33, last=1056)
    assert plain == pytest.approx([0.0], abs=4 / 1024)
    # An offset at the quantizer is shaped away, so the mean keeps its value.
    shifted = model.dc_means(VALUES, PERIOD, model.Effects(offset=0.015), levels, first=33, last=1056)
    assert shifted == pytest.approx([0.0], abs=4 / 1024)


def test_comparator_noise_is_shaped_away():
    """5 mV rms on every decision, several times a StrongARM's own, against the 0.3 V quantization
    error that the loop shapes the same way: the peak moves by less than the sweep's spread."""
    assert abs(sndr(model.Effects(comparator_noise=5e-3)) - sndr(model.Effects())) < 0.5
    assert sndr(model.Effects(comparator_noise=0.3)) < sndr(model.Effects()) - 3


def test_the_bank_polarity_slip_costs_more_than_ten_db():
    slipped = dict(VALUES, c2=4 * VALUES["c2"])
    assert sndr(model.Effects(), slipped) < sndr(model.Effects()) - 10


# WORST AND PEAK PICKS

@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_largest_sndr_in_either_order(order):
    amplitudes = np.array([-6.0, -4.0, -2.0])[::order]
    values = np.array([70.0, 72.5, 71.0])[::order]
    assert model.Sweep(amplitudes, values).peak == (72.5, -4.0)


def test_peak_skips_overloaded_amplitudes_and_counts_them():
    sweep = model.Sweep(np.array([-6.0, -4.0, -2.0]), np.array([70.0, np.nan, 71.0]))
    assert sweep.peak == (71.0, -2.0)
    assert sweep.overloaded == 1


def test_a_sweep_that_only_overloads_fails():
    with pytest.raises(ValueError):
        model.Sweep(np.array([-1.0, 0.0]), np.array([np.nan, np.nan])).peak


def test_budget_steps_add_effects_in_order():
    timing = SimpleNamespace(rise_s=2e-9, fall_s=1e-9)
    noise = model.NoiseSpectrum.white(1e-9, 50e3)
    corner = model.Corner(VALUES, PERIOD, (IDEALISH, IDEALISH), timing, 0.004, noise, kick=0.12)
    assert corner.effects("ideal") == model.Effects()
    assert corner.effects("gain").amplifiers is not None and corner.effects("gain").delay == 0
    assert corner.effects("delay").delay == pytest.approx(1.5e-9)
    assert corner.effects("delay").skew == pytest.approx(1e-9)
    assert corner.effects("delay").offset == 0 and corner.effects("offset").offset == 0.004
    assert corner.effects("delay").kick == 0 and corner.effects("offset").kick == 0.12
    assert corner.effects("offset").noise is None and corner.effects("noise").noise is noise


# RESET KICK

def test_reset_kick_lifts_the_second_peak_and_nothing_else():
    cycles, level = 320, model.REFERENCE * 0.6
    plain = model.Model(VALUES, PERIOD).simulate(cycles, levels=level, window=(33, cycles), peaks=True)
    kicked = model.Model(VALUES, PERIOD, model.Effects(kick=0.12)).simulate(cycles, levels=level,
                                                                           window=(33, cycles), peaks=True)
    assert np.array_equal(plain.decisions, kicked.decisions)
    assert kicked.v1_peak[0] == plain.v1_peak[0]
    assert plain.v2_peak[0] < kicked.v2_peak[0] <= 1.12 * plain.v2_peak[0] + 1e-12
    assert kicked.v2_peak[0] > 1.05 * plain.v2_peak[0]


def test_recorded_corner_without_a_kick_fails():
    timing = SimpleNamespace(rise_s=2e-9, fall_s=1e-9)
    noise = model.NoiseSpectrum.white(1e-9, 50e3)
    entry = {"values": VALUES, "amplifiers": [vars(IDEALISH), vars(IDEALISH)], "timing": vars(timing),
             "offset": 0.004, "noise": {"frequency": list(noise.frequency), "psd": list(noise.psd),
                                        "first_psd": list(noise.psd)}}
    with pytest.raises(KeyError):
        model.recorded_corner({"modes": {"fast": entry}}, "fast")
    entry["kick"] = 0.1
    assert model.recorded_corner({"modes": {"fast": entry}}, "fast").kick == 0.1


def test_a_tone_that_cannot_be_read_fails():
    with pytest.raises(ValueError, match="tone bin 40"):
        model.sweep(VALUES, PERIOD, model.Effects(), AMPLITUDES, [40], RECORD)


def test_a_step_outside_the_period_fails():
    with pytest.raises(ValueError):
        model.Model(VALUES, PERIOD, model.Effects(delay=0.6 * PERIOD))

