"""Timing of the whole-modulator testbench, as benches/modulator.inc sets it, and the ngspice runner."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RAMP = 1e-6
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "Fatal")

# STEP CONTROL
# The dc, start-up and sine runs try a looser step control than benches/modulator.inc sets, for about
# a fifth less CPU. A run that stops with a time step too small runs once more from the start at the
# include's own settings (design notes, CI time).
LOOSE = (".param steps_per_cycle=10", ".option reltol=1e-4 trtol=10")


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


def stall_time(log_text):
    """Time at which a transient stopped, from ngspice's 'Timestep too small; time = ...' line, or None."""
    match = re.search(r"Timestep too small.*?time\s*=\s*([-+0-9.eE]+)", log_text)
    return float(match.group(1)) if match else None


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


def modulator_deck(title, header, netlist, before, after, control):
    """A whole-modulator deck: the corner's files, the parameters before and after benches/modulator.inc
    (after overrides the include's own), and the control lines."""
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/storvo.spice"',
        *before,
        f'.include "{ROOT}/benches/modulator.inc"',
        *after,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def run_retried(folder, name, text_for):
    """Runs text_for(NAME, True) as NAME and, if ngspice stops with a time step too small,
    text_for(NAME_retry, False) as NAME_retry. Returns the name of the run that finished; any other
    failure raises."""
    try:
        run_deck(folder, name, text_for(name, True))
        return name
    except RuntimeError:
        if stall_time((Path(folder) / f"{name}.log").read_text(errors="replace")) is None:
            raise
    retry = f"{name}_retry"
    run_deck(folder, retry, text_for(retry, False))
    return retry
