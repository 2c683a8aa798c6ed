"""Hann-windowed spectrum of a bitstream record: SNDR, harmonics and noise floor in the band."""

from dataclasses import dataclass

import numpy as np

from storvo import measure

OSR = 64
SIDE_BINS = 1           # a coherent tone under a Hann window fills its own bin and one each side
DC_BINS = 2             # bins 0 and 1 hold the window's image of the bitstream mean
HARMONICS = range(2, 10)
MIN_BAND_BINS = 8
LEAK_LIMIT_DB = -60     # tone power found two bins away, above which the tone is off its bin
HARMONIC_REACH = 0.5    # fraction of the band in which harmonics are counted apart from noise


@dataclass
class Spectrum:
    sndr_db: float
    signal_dbfs: float
    harmonic_dbc: float
    harmonic_order: int
    noise_dbfs: float
    band_bins: int
    tone_bin: int
    power: np.ndarray   # one-sided bin power on the +/-1 scale, bins 0 to N/2

    def frequencies(self, sample_rate):
        return np.arange(self.power.size) * sample_rate / (2 * (self.power.size - 1))


def _db(ratio):
    return 10 * np.log10(ratio)


def _span(center):
    return np.arange(center - SIDE_BINS, center + SIDE_BINS + 1)


def folded_bin(order, tone_bin, points):
    """Bin where harmonic `order` of a tone at tone_bin lands after sampling, 0 to points/2."""
    alias = (order * tone_bin) % points
    return min(alias, points - alias)


def harmonic_dbc(power, order, tone_bin):
    """One harmonic's power over the tone's, each summed over its own bins, from a Spectrum's power."""
    points = 2 * (power.size - 1)
    harmonic = power[_span(folded_bin(order, tone_bin, points))].sum()
    return float(_db(harmonic / power[_span(tone_bin)].sum()))


def analyse(values, tone_bin, osr=OSR, harmonic_reach=HARMONIC_REACH):
    """Spectrum figures of a record of +1/-1 decisions (or any sampled signal, full scale 1).

    The tone must sit exactly on bin tone_bin, so the record holds a whole number of its periods.
    Noise is summed over the band's free bins and, under the tone's own bins, taken as the mean of
    the bins beside them. Harmonics are counted where they fold to, but only in the lower half of the
    band: near the band edge the shaped quantization noise under a harmonic's bins reaches -75 dBc
    even in an ideal second-order loop, and would be read as distortion. So a tone must lie below a
    quarter of the band. harmonic_reach = 1 counts harmonics across the whole band, which reads a
    higher tone with the same SNDR but a harmonic figure that holds shaped noise.
    """
    values = np.asarray(values, dtype=float)
    points = values.size
    band = points // (2 * osr)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("spectrum: the record must be a 1-D array of finite values")
    if not 0 < harmonic_reach <= 1:
        raise ValueError(f"spectrum: harmonic reach {harmonic_reach} is not a fraction of the band")
    if band < MIN_BAND_BINS:
        raise ValueError(f"spectrum: {points} points leave {band} bins in the band, fewer than {MIN_BAND_BINS}")
    if tone_bin != int(tone_bin) or not DC_BINS + SIDE_BINS + 2 <= tone_bin <= band - SIDE_BINS - 2:
        raise ValueError(f"spectrum: tone bin {tone_bin} is not a whole bin inside the band's bins "
                         f"{DC_BINS + SIDE_BINS + 2} to {band - SIDE_BINS - 2}")
    tone_bin = int(tone_bin)

    # POWER PER BIN
    # Scaled so that a sine of amplitude A sums to A^2 / 2 over its bins.
    window = np.hanning(points + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2

    # SIGNAL
    signal_bins = _span(tone_bin)
    signal = power[signal_bins].sum()
    in_band = power[DC_BINS:band + 1]
    peak = DC_BINS + int(np.argmax(in_band))
    if peak not in signal_bins:
        raise ValueError(f"spectrum: the largest in-band bin is {peak}, not the tone's bin {tone_bin}")
    leak = power[[tone_bin - SIDE_BINS - 1, tone_bin + SIDE_BINS + 1]].max() / signal
    if _db(leak) > LEAK_LIMIT_DB:
        raise ValueError(f"spectrum: the tone is off its bin {tone_bin}, {_db(leak):.1f} dBc leaks two bins away")

    # HARMONICS
    taken = np.zeros(power.size, dtype=bool)
    taken[:DC_BINS] = True
    taken[signal_bins] = True
    harmonics = {}
    for order in HARMONICS:
        center = folded_bin(order, tone_bin, points)
        bins = _span(center)
        if center - SIDE_BINS < DC_BINS or center + SIDE_BINS > int(band * harmonic_reach) or np.any(taken[bins]):
            continue
        harmonics[order] = power[bins].sum()
        taken[bins] = True
    if not harmonics:
        raise ValueError(f"spectrum: no harmonic of bin {tone_bin} lands clear within {harmonic_reach:g} of the band")
    order = max(harmonics, key=harmonics.get)

    # NOISE
    free = ~taken[:band + 1]
    free[0] = False
    beside = [tone_bin - SIDE_BINS - 2, tone_bin - SIDE_BINS - 1, tone_bin + SIDE_BINS + 1, tone_bin + SIDE_BINS + 2]
    beside = [k for k in beside if free[k]]
    noise = power[:band + 1][free].sum() + signal_bins.size * power[beside].mean()
    distortion = sum(harmonics.values())

    return Spectrum(
        sndr_db=float(_db(signal / (noise + distortion))),
        signal_dbfs=float(_db(signal / 0.5)),
        harmonic_dbc=float(_db(harmonics[order] / signal)),
        harmonic_order=order,
        noise_dbfs=float(_db(noise / 0.5)),
        band_bins=band,
        tone_bin=tone_bin,
        power=power,
    )


def from_record(path, clock_period, t0, first_cycle, cycles, tone_bin, *, threshold, columns=1, column=0, osr=OSR):
    """Spectrum of the bitstream in an ngspice wrdata file, cycles first_cycle on for `cycles` cycles."""
    time, traces = measure.read_wrdata(path, columns)
    decisions = measure.bits(time, traces[column], clock_period, t0, first_cycle, first_cycle + cycles - 1,
                             threshold=threshold)
    return analyse(decisions, tone_bin, osr)
