"""Runs the transistor sine runs concurrently, then writes their record and one spectrum plot."""

import argparse
import json
import subprocess
from pathlib import Path

import numpy as np

from storvo import bench, sine

ROOT = Path(__file__).resolve().parents[1]
RUNS = ["fast:tt_1p20_27", "fast:ss_1p08_85", "fast:ff_1p32_85", "fast:ss_1p08_m40", "slow:tt_1p20_27",
        "slow:ff_1p32_85", "slow:ss_1p08_m40"]
MODES = {"fast": 1, "slow": 0}


def launch(runs, record, out):
    processes = {}
    for run in runs:
        mode, corner = run.split(":")
        folder = out / f"{mode}_{corner}"
        command = ["signoff", "sim", "benches/sine.toml", "sine", "--corner", corner, "--at", f"mode={MODES[mode]}",
                   "--at", f"record={record}", "-j", "1", "--out", str(folder)]
        log = open(out / f"{mode}_{corner}.log", "w")
        processes[run] = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                          stdin=subprocess.DEVNULL)
    for process in processes.values():
        process.wait()


def load(run, out):
    mode, corner = run.split(":")
    found = sorted((out / f"{mode}_{corner}").glob("spec/sine/*/summary.json"))
    if not found:
        return {"corner": corner, "mode": MODES[mode], "status": "failed", "figures": {},
                "errors": [f"no summary written, see {out / f'{mode}_{corner}.log'}"]}, None
    return json.loads(found[0].read_text()), found[0].parent


def number(figures, name, digits=1):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def row(run, summary):
    figures = summary["figures"]
    mode, corner = run.split(":")
    verdicts = summary.get("verdicts", {})
    first = (f" (the first try stopped at cycle {figures['first_stalled_at_cycle']:.0f})"
             if "first_stalled_at_cycle" in figures else "")
    if summary["status"] == "stalled":
        verdict = f"stalled at {figures['stalled_at_us']:.1f} us (cycle {figures['stalled_at_cycle']:.0f}) on the second try"
        verdict += first
    elif summary["status"] != "judged" or summary["errors"]:
        verdict = "failed: " + "; ".join(summary["errors"])
    else:
        misses = [name.replace("_", " ") for name, ok in verdicts.items() if not ok]
        verdict = "meets all" if not misses else "misses " + ", ".join(misses)
        if first:
            verdict += " on the second try" + first
    wall = f"{figures['wall_s'] / 60:.1f} min" if "wall_s" in figures else "none"
    harmonic = number(figures, "harmonic_dbc")
    if "harmonic_order" in figures:
        harmonic += f" (HD{figures['harmonic_order']:.0f})"
    return (f"| {mode} | {corner} | {number(figures, 'sndr_db')} | {number(figures, 'ideal_sndr_db')} | {harmonic} "
            f"| {number(figures, 'ideal_harmonic_dbc')} "
            f"| {number(figures, 'int1_peak_v', 3)} / {number(figures, 'ideal_int1_peak_v', 3)} "
            f"| {number(figures, 'int2_peak_v', 3)} / {number(figures, 'ideal_int2_peak_v', 3)} "
            f"| {verdict} | {wall} |")


def element_row(run, summary):
    mode, corner = run.split(":")
    values, figures = summary.get("elements"), summary["figures"]
    if not values:
        return f"| {mode} | {corner} | none | none | none | none | none | none | none | none | none |"
    return (f"| {mode} | {corner} | {values['rin1'] / 1e3:.1f} | {values['c1'] * 1e12:.2f} | {values['r2'] / 1e3:.1f} "
            f"| {values['rdac2'] / 1e3:.1f} | {values['rz'] / 1e3:.2f} | {values.get('cz', 0.0) * 1e12:.3f} "
            f"| {values['c2'] * 1e12:.3f} "
            f"| {figures['loop_rres_ohm'] / 1e6:.2f} | {figures['ntf_zero_hz'] / 1e3:.2f} |")


def plot(summary, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mode = summary["mode"]
    rate = 1 / bench.clock_period(mode)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, label in (("ideal_power.npy", "ideal loop"), ("power.npy", "transistors")):
        power = np.load(folder / name)
        frequency = np.arange(power.size) * rate / (2 * (power.size - 1))
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5), linewidth=0.7, label=label)
    axes.axvline(rate / (2 * sine.spectrum.OSR), color="gray", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"{summary['corner']}, {'fast' if mode else 'slow'} mode, {sine.AMPLITUDE_DBFS} dBFS, "
                   f"{summary['record']} points, Hann", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def report(runs, out, record, path, plot_path):
    lines = [
        "# Transistor sine runs",
        "",
        "Each run is the whole modulator on transistors (the first OTA as its extracted layout, the other "
        f"blocks as schematics) with a {sine.AMPLITUDE_DBFS} dBFS sine at "
        f"bin {sine.TONE_BIN} of a {record}-cycle record, after {sine.DISCARD} discarded cycles, written by "
        "`make sine` (scripts/sine_runs.py). Each run is one ngspice process, and all were started together. "
        "The ideal loop runs beside it with the same tone, amplitude, start and length, at the element values "
        "that ngspice gives for the netlisted resistors and capacitor banks at that corner. Transients carry no "
        "device noise, so the SNDR figures are SQNR with distortion.",
        "",
        "A run is judged on each integrator's peak differential swing within "
        f"{sine.SWING_TOLERANCE:.0%} of the ideal loop's and on its largest harmonic below "
        f"{sine.HARMONIC_LIMIT_DBC} dBc. Harmonics are read in the lower half of the band only. The SNDR of one "
        "record scatters by several dB, so it is recorded beside the ideal loop's and not judged.",
        "",
        "| Mode | Corner | SNDR (dB) | Ideal SNDR (dB) | Largest harmonic (dBc) | Ideal (dBc) "
        "| Int1 peak / ideal (V) | Int2 peak / ideal (V) | Verdict | ngspice time |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    summaries = {run: load(run, out) for run in runs}
    lines += [row(run, summaries[run][0]) for run in runs]
    lines += [
        "",
        "Element values at each corner, from the values deck that each run makes (the P side of each element):",
        "",
        "| Mode | Corner | Rin1 (kohm) | C1 (pF) | R2 (kohm) | Rdac2 (kohm) | Rz (kohm) | Cz (pF) | C2 (pF) "
        "| Rres (Mohm) | NTF zero (kHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [element_row(run, summaries[run][0]) for run in runs]

    judged = [(run, summary, folder) for run, (summary, folder) in summaries.items()
              if folder is not None and (folder / "power.npy").is_file() and (folder / "ideal_power.npy").is_file()]
    if judged and plot_path:
        run, summary, folder = judged[0]
        plot(summary, folder, plot_path)
        lines += ["", f"The spectrum of the {run.replace(':', ' mode at ')} run is plotted in {plot_path}."]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", nargs="+", default=RUNS, help="mode:corner, for example fast:tt_1p20_27")
    parser.add_argument("--record", type=int, default=sine.RECORD)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sine")
    parser.add_argument("--report", type=Path, default=ROOT / "runs" / "sine.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "sine_spectrum.png")
    parser.add_argument("--report-only", action="store_true", help="write the record from runs already made")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    if not arguments.report_only:
        launch(arguments.runs, arguments.record, arguments.out)
    report(arguments.runs, arguments.out, arguments.record, arguments.report, arguments.plot)


if __name__ == "__main__":
    main()
