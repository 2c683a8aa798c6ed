"""Timing of the whole-modulator testbench, as benches/modulator.inc sets it, and the ngspice runner."""

import os
import subprocess
from pathlib import Path

RAMP = 1e-6
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "Fatal")


def clock_period(mode):
    return 1 / 6.4e6 if mode else 1 / 1.6e6


def first_edge(mode):
    """The rising clock edge that opens cycle 1, half a period after the supply ramp."""
    return RAMP + clock_period(mode) / 2


def corner_files():
    """The corner's header and netlist that signoff hands a command bench, and its run folder."""
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def log_failure(text):
    """The first line of an ngspice log that reports a failure, or None."""
    bad = [line.strip() for line in text.splitlines() if any(word in line for word in FAILURES)]
    return bad[0] if bad else None


def check_log(log):
    failure = log_failure(Path(log).read_text(errors="replace"))
    if failure:
        raise RuntimeError(f"ngspice failed in {log}: {failure}")


def run_deck(folder, name, text):
    """Writes NAME.sp into folder, runs ngspice on it in batch and returns the log's text.

    Raises RuntimeError on a non-zero exit or on any failure line in the log (NAME.log)."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, exit {result.returncode}")
    failure = log_failure(log)
    if failure:
        raise RuntimeError(f"ngspice failed on {name}.sp: {failure}")
    return log
