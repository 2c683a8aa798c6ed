"""Every net of the comparator and the DAC driver carries an estimated wire load (design review, M4).

The cells are read from their generator, xschem/typeout_cmp.py, and the committed schematics must be
what it types out, so the check holds for the netlists that the benches simulate.
"""
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"
sys.path.insert(0, str(XSCHEM))
import typeout_cmp  # noqa: E402

# supplies, and ports whose wire load sits in the cell that drives them (the second OTA's outputs, the
# clock, the comparator's Q and QB, the reference buffer)
LOADED_ELSEWHERE = {"VDD", "VSS", "INP", "INN", "CLK", "D", "DB", "VREFP", "VREFN"}
CELLS = {"cmp": typeout_cmp.cmp_cell, "dacdrv": typeout_cmp.dacdrv_cell}


def unloaded(sheet):
    devices = [device for stage in sheet.stages for device in stage["devices"]]
    nets = {net for device in devices if device.kind in ("nmos", "pmos") for net in device.nets.values()}
    loaded = {device.nets["c0"] for device in devices if device.kind == "cap"}
    return nets - loaded - LOADED_ELSEWHERE


@pytest.mark.parametrize("cell", CELLS)
def test_every_net_has_a_wire_load(cell):
    assert unloaded(CELLS[cell]()) == set()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_typed_out(cell):
    assert (XSCHEM / f"{cell}.sch").read_text() == CELLS[cell]().schematic()


def test_a_net_without_a_load_is_found():
    sheet = typeout_cmp.cmp_cell()
    for stage in sheet.stages:
        stage["devices"] = [device for device in stage["devices"] if device.name != "CW_sa"]
    assert unloaded(sheet) == {"sa"}
