import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "dac_steps.inc"
TCLK = 1 / 6.4e6


def skew(tmp_path, up_ps, down_ps, late=0.0):
    """dac_skew_ps as benches/dac_skew.sp prints it, with the comparator fixture replaced by set steps."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / "dac_skew.sp").read_text()
    stub = f".param up_delay={up_ps}p down_delay={down_ps}p late={late}\n.include {CASE}\n"
    deck = deck.replace(".include cmp_fixture.inc\n", stub)
    assert stub in deck, "the deck no longer includes the comparator fixture"
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^dac_skew_ps\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    return float(found[0]) if found else None


def test_later_rising_step_reads_positive(tmp_path):
    assert skew(tmp_path, 130, 100) == pytest.approx(30, abs=0.5)


def test_later_falling_step_reads_negative(tmp_path):
    assert skew(tmp_path, 100, 150) == pytest.approx(-50, abs=0.5)


def test_missing_step_gives_no_figure(tmp_path):
    assert skew(tmp_path, 100, 100, late=TCLK) is None
