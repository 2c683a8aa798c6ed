"""Comparator input offset with its DAC driver over fixed-seed mismatch samples."""

import re
import time
from pathlib import Path

import numpy as np

from storvo import bench, measure

ROOT = Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 1 / 6.4e6

# RAMP AND SAMPLES
# A 1 mV step per cycle resolves the offset to 1 mV. Q moves up to 1.5 mV of ramp after the input
# passes the offset, so a span of 12 mV measures offsets up to 10.5 mV either way. The largest of 20
# samples was 5 mV at tt_1p20_27, 6 mV at ss_1p08_m40 and 9 mV at ss_1p08_85 (VCM 0.57 V), each
# among samples 1 to 5, so five samples bound the worst case at those corners.
SPAN = 12e-3
CYCLES = 24
SAMPLES = 5

# Decisions within a fraction of a millivolt of the offset can stop a run with a time step too small
# (ss_1p08_m40, sample 10, 3.7 ns after a rising edge). Such a sample runs once more at the tighter
# reltol, which took it through.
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


# SWITCHING POINTS

def offset_from_switching(diff_up, diff_down):
    """The two switching points lag the ramp by the same time in opposite directions, so their mean is the offset."""
    return (diff_up + diff_down) / 2


def crossing_time(time, values, level, rising, after, before):
    """First time in (after, before) at which values cross level in the given direction, or None."""
    above = values > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if after < moment < before:
            return moment
    return None


def switching_points(time, q, diff, vdd, span=SPAN, cycles=CYCLES, period=CLOCK_PERIOD):
    """Input difference where Q rises on the up ramp and where it falls on the down ramp."""
    time, q = measure._check_trace(time, q, "comparator output")
    _, diff = measure._check_trace(time, diff, "input difference")
    half, turn, stop = vdd / 2, period * (1 + cycles), period * (1 + 2 * cycles)
    if time[-1] < stop:
        raise ValueError(f"run cut short at {time[-1]:.4g} s before the ramp ends at {stop:.4g} s")

    # Q must start each ramp on the side opposite to where it ends
    if np.interp(1.25 * period, time, q) > half:
        raise ValueError(f"Q is high at -{span * 1e3:g} mV, so the offset lies beyond the span")
    up = crossing_time(time, q, half, True, 1.25 * period, turn)
    if up is None:
        raise ValueError(f"Q never rose on the up ramp, so the offset lies beyond +{span * 1e3:g} mV")
    if np.interp(turn + 0.25 * period, time, q) < half:
        raise ValueError(f"Q is low at +{span * 1e3:g} mV, so the offset lies beyond the span")
    down = crossing_time(time, q, half, False, turn + 0.25 * period, stop)
    if down is None:
        raise ValueError(f"Q never fell on the down ramp, so the offset lies beyond -{span * 1e3:g} mV")
    return float(np.interp(up, time, diff)), float(np.interp(down, time, diff))


# DECK

def offset_deck(header, netlist, vcm, name, reltol=RELTOL):
    benches = ROOT / "benches"
    return "\n".join([
        "* Comparator offset by a short ramp up and down, with its DAC driver",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param vcm={vcm}",
        f".param tclk={CLOCK_PERIOD}",
        ".param tedge=0.5n",
        f".param span={SPAN}",
        f".param cycles={CYCLES}",
        "",
        "* DECISION BREAKPOINTS",
        ".param trise={tclk/2}",
        f'.include "{benches}/breakpoints.inc"',
        "",
        "* INPUT RAMP",
        "vdiff diff 0 pwl(0 {-span} {tclk} {-span} {tclk*(1+cycles)} {span} {tclk*(1+2*cycles)} {-span})",
        "binp inp_src 0 v={vcm}+v(diff)/2",
        "binn inn_src 0 v={vcm}-v(diff)/2",
        f'.include "{benches}/cmp_fixture.inc"',
        "",
        f".option reltol={reltol}",
        "",
        ".control",
        "save v(q) v(diff)",
        f"let tstop = {CLOCK_PERIOD}*{1.5 + 2 * CYCLES}",
        f"let tmax = {CLOCK_PERIOD / 100}",
        "tran $&tmax $&tstop 0 $&tmax",
        "set numdgt=15",
        f"wrdata {name}.txt v(q) v(diff)",
        ".endc",
        ".end",
        "",
    ])


def offset_from_file(path, vdd):
    """Offset in V from a wrdata file of v(q) and v(diff)."""
    time_points, (q, diff) = measure.read_wrdata(path, columns=2)
    return offset_from_switching(*switching_points(time_points, q, diff, vdd))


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

