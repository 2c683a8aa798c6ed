"""Comparator input offset with its DAC driver over fixed-seed mismatch samples."""

import re
from pathlib import Path

import numpy as np

from storvo import bench, measure

ROOT = Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 1 / 6.4e6

# SEARCH
# Eight steps from 16 mV reach 31.9 mV either way, so an offset beyond the row's 15 mV reads as
# failing, and leave the input difference within the last step, 0.125 mV, of the offset. The step
# is taken 12 ns to 44 ns after each falling edge, as benches/cmp_offset.inc sets it.
FIRST_STEP = 16e-3
STEPS = 8
STEP_WINDOW = (12e-9, 44e-9)

# Decisions near the offset can stop a run with a time step too small a few ns after a rising edge
# (ss_1p08_m40 sample 10 with the ramp that came before, ss_1p08_85 sample 2 with the search). Such a
# sample runs once more at the tighter reltol, which took both through.
RELTOL = 5e-5
RETRY_RELTOL = 2e-5

# MISMATCH SECTIONS
# Corner sections of the kit that have a *_mismatch twin. DIO has none and stays as it is.
MISMATCH_SECTIONS = {
    "cornerMOSlv.lib": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "cornerMOShv.lib": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "cornerRES.lib": ("res_typ", "res_bcs", "res_wcs"),
    "cornerCAP.lib": ("cap_typ", "cap_bcs", "cap_wcs"),
    "cornerHBT.lib": ("hbt_typ", "hbt_bcs", "hbt_wcs"),
}
KEPT_SECTIONS = {"cornerDIO.lib": ("dio_tt", "dio_ss", "dio_ff")}


def mismatch_header(text, seed):
    """A corner's header turned into that of mismatch sample seed: every corner section that has a
    mismatch twin is swapped for it, and the seed option is set."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise ValueError(f"seed must be a whole number of at least 1, not {seed!r}")

    lines, has_mos, has_seed = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if number == 1 and line.startswith("*"):
            line = re.sub(r" sample \d+$", "", line.rstrip()) + f" sample {seed}"
        elif words and words[0].lower() == ".lib":
            if len(words) != 3:
                raise ValueError(f"header line {number}: expected '.lib FILE SECTION', got {line.strip()!r}")
            library, section = Path(words[1]).name, words[2].lower()
            base = section.removesuffix("_mismatch")
            if base in MISMATCH_SECTIONS.get(library, ()):
                line = f".lib {words[1]} {base}_mismatch"
                has_mos = has_mos or library == "cornerMOSlv.lib"
            elif section not in KEPT_SECTIONS.get(library, ()):
                raise ValueError(f"header line {number}: no mismatch twin known for {library} section {words[2]}")
        elif words and words[0].lower() == ".option" and re.search(r"\bseed\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            has_seed = True
        lines.append(line)

    if not has_mos:
        raise ValueError("header has no cornerMOSlv.lib section to draw mismatch from")
    if not has_seed:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def header_vdd(text):
    values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise ValueError(f"expected one '.param vdd=' line in the header, found {len(values)}")
    return float(values[0])


# SEARCH READING

def step_sizes(first_step=FIRST_STEP, steps=STEPS):
    return first_step * 0.5 ** np.arange(steps)


def search(time, q, diff, vdd, first_step=FIRST_STEP, steps=STEPS, period=CLOCK_PERIOD):
    """Decisions of the search, +1 where Q went high, and the input difference at each decision
    and after the last step."""
    time, q = measure._check_trace(time, q, "comparator output")
    _, diff = measure._check_trace(time, diff, "input difference")
    stop = period * (steps + 0.4)
    if time[0] > period / 2:
        raise ValueError(f"data start at {time[0]:.4g} s, after the first decision at {period / 2:.4g} s")
    if time[-1] < stop - period / 1000:
        raise ValueError(f"run cut short at {time[-1]:.4g} s before the last step ends at {stop:.4g} s")

    cycles = np.arange(1, steps + 1)
    levels = np.interp(np.append(cycles - 0.5, steps + 0.4) * period, time, diff)

    # Q must sit at one rail through each step
    decisions = np.zeros(steps)
    for cycle in cycles:
        window = np.interp(cycle * period + np.array(STEP_WINDOW), time, q)
        if np.all(window > 0.9 * vdd):
            decisions[cycle - 1] = 1
        elif np.all(window < 0.1 * vdd):
            decisions[cycle - 1] = -1
        else:
            raise ValueError(f"cycle {cycle}: Q at {window[0]:.3g} V and {window[1]:.3g} V, not at one rail "
                             "through the step")

    sizes = step_sizes(first_step, steps)
    for cycle, moved, decision, size in zip(cycles, np.diff(levels), decisions, sizes):
        if abs(moved + decision * size) > 0.02 * size:
            raise ValueError(f"cycle {cycle}: the input moved {moved * 1e3:+.4g} mV where the search steps "
                             f"{-decision * size * 1e3:+.4g} mV")

    if np.all(decisions == decisions[0]):
        side = "high" if decisions[0] > 0 else "low"
        raise ValueError(f"Q was {side} at every decision, so the offset lies at or beyond "
                         f"{-decisions[0] * sizes.sum() * 1e3:+.4g} mV")
    return decisions, levels


# DECK

def offset_deck(header, netlist, vcm, name, reltol=RELTOL):
    benches = ROOT / "benches"
    return "\n".join([
        "* Comparator offset by a successive-approximation search, with its DAC driver",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param vcm={vcm}",
        f".param tclk={CLOCK_PERIOD}",
        ".param tedge=0.5n",
        f".param first_step={FIRST_STEP}",
        "",
        "* DECISION BREAKPOINTS",
        ".param trise={tclk/2}",
        f'.include "{benches}/breakpoints.inc"',
        "",
        "* SEARCH",
        f'.include "{benches}/cmp_offset.inc"',
        f'.include "{benches}/cmp_fixture.inc"',
        "",
        f".option reltol={reltol}",
        "",
        ".control",
        "save v(q) v(diff)",
        f"let tstop = {CLOCK_PERIOD}*{STEPS + 0.4}",
        f"let tmax = {CLOCK_PERIOD / 100}",
        "tran $&tmax $&tstop 0 $&tmax",
        "set numdgt=15",
        f"wrdata {name}.txt v(q) v(diff)",
        ".endc",
        ".end",
        "",
    ])


def offset_from_file(path, vdd):
    """Offset in V from a wrdata file of v(q) and v(diff): the input difference after the last step."""
    time_points, (q, diff) = measure.read_wrdata(path, columns=2)
    _, levels = search(time_points, q, diff, vdd)
    return float(levels[-1])


def comparator_offset(folder, header, netlist, vdd, vcm, samples):
    """Comparator offset in V of mismatch samples 1 to samples, sample k drawn with seed k."""
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1:
        raise ValueError(f"samples must be a whole number of at least 1, not {samples!r}")
    folder, header_text = Path(folder), Path(header).read_text()
    if abs(header_vdd(header_text) - vdd) > 1e-9:
        raise ValueError(f"the header sets vdd = {header_vdd(header_text)}, not {vdd}")

    offsets = []
    for seed in range(1, samples + 1):
        name = f"offset_{seed}"
        sample_header = folder / f"{name}_header.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        try:
            bench.run_deck(folder, name, offset_deck(sample_header, netlist, vcm, name))
        except RuntimeError:
            if "Timestep too small" not in (folder / f"{name}.log").read_text(errors="replace"):
                raise
            name = f"{name}_retry"
            bench.run_deck(folder, name, offset_deck(sample_header, netlist, vcm, name, RETRY_RELTOL))
        offsets.append(offset_from_file(folder / f"{name}.txt", vdd))
    return offsets

