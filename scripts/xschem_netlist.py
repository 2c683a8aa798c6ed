#!/usr/bin/env python3
"""Netlist one xschem cell into SPICE for ngspice and signoff."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path


def template_parameters(symbol):
    """The name=value defaults of a symbol's template, less the instance name."""
    if not symbol.exists():
        return ""
    found = re.search(r'template="([^"]*)"', symbol.read_text())
    if not found:
        return ""
    words = [word for word in found[1].split() if "=" in word and not word.startswith("name=")]
    return " ".join(words)


def netlist(schematic, out_dir):
    schematic, out_dir = Path(schematic).resolve(), Path(out_dir).resolve()
    cell = schematic.stem
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # xschem exits 1 with no netlist where HOME has no .xschem
    home = Path(os.environ.get("HOME") or tempfile.mkdtemp())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(out_dir), "-N", target.name, str(schematic)]
    done = subprocess.run(command, env=environment, cwd=schematic.parent, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.exists() or f".subckt {cell}" not in target.read_text().lower():
        sys.exit(f"xschem failed on {schematic} (exit {done.returncode}):\n{done.stdout}{done.stderr}")

    # xschem writes no parameters on the top cell's .subckt line, so the symbol's defaults are added
    text = target.read_text()
    defaults = template_parameters(schematic.with_suffix(".sym"))
    if defaults:
        text = re.sub(rf"(?m)^(\*\*\.subckt {re.escape(cell)} [^\n]*)$", rf"\1 {defaults}", text, count=1)
    target.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: xschem_netlist.py CELL.sch OUT_DIR")
    netlist(sys.argv[1], sys.argv[2])
