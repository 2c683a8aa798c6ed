"""Writes the datasheet's model plots from recorded model runs and one recorded transistor sine run.
Each picture it writes says in its title that this script generated it."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from storvo import model, sine, spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WIDE_DBFS = np.arange(-30.0, 0.1, 1.0)     # below about -30 dBFS the leak check reads the noise beside the tone
WIDE_TONES = np.arange(5, 13)           # 8 of the model's 24 tones, to keep the wide sweep short
CREDIT = "scripts/datasheet_plots.py"


def load(path):
    return json.loads(Path(path).read_text())


def decibels(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / 0.5)


def frequencies(power, period):
    return np.arange(power.size) / (2 * (power.size - 1) * period)


def model_record(corner, amplitude_dbfs, tone, record, effects=None):
    """One model record's spectrum at the given amplitude and tone bin."""
    effects = effects or corner.effects()
    batch = model.Model(corner.values, corner.period, effects).simulate(
        model.DISCARD + record, model.REFERENCE * 10 ** (amplitude_dbfs / 20), tone / (record * corner.period))
    return spectrum.analyse(batch.decisions[0, model.DISCARD:], tone)


def spectra_at_peak(typical, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, speed in zip(axes, ("fast", "slow")):
        corner = model.recorded_corner(typical, speed)
        amplitude = typical["figures"][f"{speed}_peak_dbfs"]
        result = model_record(corner, amplitude, 11, model.RECORD)
        axis.semilogx(frequencies(result.power, corner.period)[1:], decibels(result.power)[1:], linewidth=0.6)
        band = 1 / (2 * model.OSR * corner.period)
        axis.axvline(band, color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(f"{speed} mode, {amplitude:.1f} dBFS, one record: {result.sndr_db:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("power per bin (dBFS)")
    figure.suptitle(f"Model spectrum at the peak amplitude, tt_1p20_27, Hann window ({CREDIT})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def sndr_against_amplitude(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, speed in zip(axes, ("fast", "slow")):
        for label, summary in runs:
            corner = model.recorded_corner(summary, speed)
            result = model.sweep(corner.values, corner.period, corner.effects(), WIDE_DBFS, WIDE_TONES, model.RECORD)
            axis.plot(result.amplitudes_dbfs, result.sndr_db, marker=".", linewidth=0.8, label=label)
        axis.axhline(70, color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(f"{speed} mode", fontsize=9)
        axis.set_xlabel("input amplitude (dBFS)")
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("SNDR (dB)")
    figure.suptitle(f"Model SNDR against amplitude, 8 tones of 16384 cycles per point ({CREDIT})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def sine_against_model(recorded, sine_folder, path):
    """The transistor run's spectrum beside the model's, noise off as in the transient, same record.
    recorded is the model run at the sine run's corner."""
    summary = load(Path(sine_folder) / "summary.json")
    speed = "fast" if summary["mode"] else "slow"
    corner = model.recorded_corner(recorded, speed)
    transistors = np.load(Path(sine_folder) / "power.npy")
    result = model_record(corner, sine.AMPLITUDE_DBFS, summary["tone_bin"], summary["record"],
                          corner.effects("offset"))
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequencies(transistors, corner.period)[1:], decibels(transistors)[1:], linewidth=0.6,
                  label=f"transistors, {summary['figures']['sndr_db']:.1f} dB")
    axis.semilogx(frequencies(result.power, corner.period)[1:], decibels(result.power)[1:], linewidth=0.6,
                  label=f"model without noise, {result.sndr_db:.1f} dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"{speed} mode, {summary['corner']}, {sine.AMPLITUDE_DBFS} dBFS, {summary['record']} cycles "
                   f"({CREDIT})", fontsize=8)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--typical", type=Path, required=True, help="model.json of the tt_1p20_27 model run")
    parser.add_argument("--worst", nargs="+", required=True,
                        help="LABEL=model.json of the worst corner of each mode")
    parser.add_argument("--sine", type=Path, help="folder of a transistor sine run's summary; without it the "
                        "sine plot is not made")
    parser.add_argument("--sine-model", type=Path, help="model.json of the model run at the sine run's corner; "
                        "the typical one when not given")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    typical = load(arguments.typical)
    runs = [("tt_1p20_27", typical)]
    for entry in arguments.worst:
        label, _, name = entry.partition("=")
        runs.append((label, load(name)))
    spectra_at_peak(typical, arguments.out / "model_spectrum.png")
    sndr_against_amplitude(runs, arguments.out / "sndr_amplitude.png")
    if arguments.sine:
        recorded = load(arguments.sine_model) if arguments.sine_model else typical
        sine_against_model(recorded, arguments.sine, arguments.out / "sine_model.png")
    else:
        print("no sine run given, so sine_model.png was not made")


if __name__ == "__main__":
    main()
