"""Sine run of the whole modulator on transistors beside the ideal loop at the corner's element values."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from storvo import bench, ideal, measure, spectrum

DISCARD = 32
RECORD = 4096
TONE_BIN = 5            # cycles of the tone in the record, 7.8 kHz fast and 1.95 kHz slow at 4096
AMPLITUDE_DBFS = -4
SWING_TOLERANCE = 0.15
HARMONIC_LIMIT_DBC = -80
TRACES = ["v(bs)", "v(xdut.out1p)-v(xdut.out1n)", "v(xdut.out2p)-v(xdut.out2n)"]


def amplitude():
    return 10 ** (AMPLITUDE_DBFS / 20)


def tone_frequency(mode, record, tone_bin):
    return tone_bin / (record * bench.clock_period(mode))


def deck(mode, record, tone_bin, header, netlist, loose=True):
    return bench.modulator_deck(
        f"Storvo with a {AMPLITUDE_DBFS} dBFS sine, mode {mode}, {record} cycles after {DISCARD}", header, netlist,
        [f".param mode={mode}", ".param level=0", f".param cycles={DISCARD + record}"],
        [*(bench.LOOSE if loose else []), f".param amplitude={amplitude():.9g}",
         f".param tone={tone_frequency(mode, record, tone_bin):.12g}"],
        ["set numdgt=15", "save v(bs) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)", "run",
         f"wrdata sine.txt {' '.join(TRACES)}"])


def peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError("no points inside the record")
    return float(np.abs(values[inside]).max())


def ideal_figures(loop, mode, record, tone_bin, figures):
    cycles = DISCARD + record
    run = ideal.simulate(loop, cycles, amplitude() * ideal.REFERENCE, tone_frequency(mode, record, tone_bin),
                         window=(DISCARD + 1, cycles))
    figures.update(ideal_int1_peak_v=run.v1_peak, ideal_int2_peak_v=run.v2_peak)
    result = spectrum.analyse(run.decisions[DISCARD:], tone_bin)
    figures.update(ideal_sndr_db=result.sndr_db, ideal_harmonic_dbc=result.harmonic_dbc,
                   ideal_noise_dbfs=result.noise_dbfs)
    return result


def transistor_figures(path, mode, record, tone_bin, vdd, figures):
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    time, (bs, v1, v2) = measure.read_wrdata(path, columns=len(TRACES))
    window = (start + DISCARD * period, start + (DISCARD + record) * period)
    if time[-1] < window[1]:
        raise ValueError(f"run cut short, data end at {time[-1]:.4g} s before the record ends at {window[1]:.4g} s")
    figures.update(int1_peak_v=peak(time, v1, *window), int2_peak_v=peak(time, v2, *window))
    decisions = measure.bits(time, bs, period, start, DISCARD + 1, DISCARD + record, threshold=vdd / 2)
    result = spectrum.analyse(decisions, tone_bin)
    figures.update(sndr_db=result.sndr_db, harmonic_dbc=result.harmonic_dbc,
                   harmonic_order=result.harmonic_order, signal_dbfs=result.signal_dbfs,
                   noise_dbfs=result.noise_dbfs)
    return result


def judge(figures):
    """Each swing within the tolerance of the ideal loop's and the largest harmonic under its limit."""
    verdicts = {}
    for stage in ("int1", "int2"):
        ratio = figures[f"{stage}_peak_v"] / figures[f"ideal_{stage}_peak_v"]
        figures[f"{stage}_swing_ratio"] = ratio
        verdicts[f"{stage}_swing"] = bool(abs(ratio - 1) <= SWING_TOLERANCE)
    verdicts["harmonic"] = bool(figures["harmonic_dbc"] < HARMONIC_LIMIT_DBC)
    return verdicts


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, mode = float(os.environ["SIGNOFF_VDD"]), int(float(os.environ["SIGNOFF_MODE"]))
    record = int(float(os.environ.get("SIGNOFF_RECORD", RECORD)))
    tone_bin = int(float(os.environ.get("SIGNOFF_TONE", TONE_BIN)))
    summary = {"corner": os.environ.get("SIGNOFF_CORNER"), "mode": mode, "record": record, "tone_bin": tone_bin,
               "amplitude_dbfs": AMPLITUDE_DBFS, "status": "failed", "figures": {}, "errors": []}
    figures = summary["figures"]

    def finish():
        (folder / "summary.json").write_text(json.dumps(summary, indent=1))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for error in summary["errors"]:
            print(f"sine: {error}", file=sys.stderr)
        return 0 if summary["status"] == "judged" and not summary["errors"] else 1

    # IDEAL LOOP AT THE CORNER
    values = ideal.measure_values(folder, mode, header, netlist)
    summary["elements"] = values
    loop = ideal.Loop.from_values(values, bench.clock_period(mode))
    figures["loop_rres_ohm"] = loop.rres
    figures["ntf_zero_hz"] = float(ideal.ntf_zeros(loop)[0])
    try:
        result = ideal_figures(loop, mode, record, tone_bin, figures)
        np.save(folder / "ideal_power.npy", result.power)
    except ValueError as error:
        summary["errors"].append(f"ideal loop: {error}")

    # TRANSISTORS
    began = time.monotonic()
    # A run that stops with a time step too small runs once more from the start at the testbench's own
    # settings, since ngspice cannot recover from such a stop within the run (design notes).
    for loose in (True, False):
        (folder / "sine.sp").write_text(deck(mode, record, tone_bin, header, netlist, loose))
        with open(folder / "sine.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL).returncode
        text = (folder / "sine.log").read_text(errors="replace")
        stopped = bench.stall_time(text)
        if stopped is None:
            break
        (folder / ("sine_stalled.log" if loose else "sine_retry_stalled.log")).write_text(text)
        prefix = "first_" if loose else ""
        figures[f"{prefix}stalled_at_us"] = stopped * 1e6
        figures[f"{prefix}stalled_at_cycle"] = (stopped - bench.first_edge(mode)) / bench.clock_period(mode)
    figures["wall_s"] = time.monotonic() - began
    figures["retried"] = float(not loose)
    if stopped is not None:
        summary["status"] = "stalled"
        return finish()
    failure = bench.log_failure(text)
    if code != 0 or failure:
        summary["errors"].append(f"ngspice exit {code}: {failure or 'no message'}")
        return finish()

    try:
        result = transistor_figures(folder / "sine.txt", mode, record, tone_bin, vdd, figures)
        np.save(folder / "power.npy", result.power)
    except (ValueError, OSError) as error:
        summary["errors"].append(f"transistors: {error}")
        return finish()
    if summary["errors"]:
        return finish()
    summary["status"] = "judged"
    summary["verdicts"] = judge(figures)
    return finish()


if __name__ == "__main__":
    try:
        sys.exit(run())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"sine: {error}")
