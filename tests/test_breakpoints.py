import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def time_points(tmp_path, source):
    """Time points of a bare run of one breakpoint source, 1 us ramp, on a 25 ns maximum step."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "* breakpoint source alone",
        ".param tramp=1u",
        source,
        ".tran 25n 2u 0 25n",
        ".control",
        "run",
        "print length(time)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"length\(time\)\s*=\s*(\S+)", run.stdout)
    assert found, f"ngspice gave no point count: {run.stdout[-400:]}{run.stderr[-400:]}"
    return float(found[0])


def ramp_source():
    text = (ROOT / "benches" / "modulator.inc").read_text()
    lines = [line for line in text.splitlines() if line.lower().startswith(("vbrk_ramp", "rbrk_ramp"))]
    assert len(lines) == 2, "modulator.inc no longer carries the ramp breakpoint source"
    return "\n".join(lines)


def test_ramp_source_puts_a_point_every_2_ns(tmp_path):
    assert time_points(tmp_path, ramp_source()) >= 1.3e-6 / 2e-9


def test_zero_pulse_width_sets_no_breakpoints(tmp_path):
    """The source as the start-up deck first carried it, which added no time points."""
    source = "vbrk_ramp brk_ramp 0 pulse(0 1 0 2n 2n 0 4n {ceil((tramp + 0.3u)/4n)})\nrbrk_ramp brk_ramp 0 1meg"
    assert time_points(tmp_path, source) < 200
