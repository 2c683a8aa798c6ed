import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)


def read(name):
    return crossings_table.table((CASES / name).read_text().splitlines(keepends=True))


def test_columns_per_corner_and_mode():
    lines = read("values_crossings.csv").splitlines()
    assert lines[0] == ("| Row | Unit | ss_1p08_85_bcs fast | ss_1p08_85_bcs slow | ff_1p32_m40_wcs fast"
                        " | ff_1p32_m40_wcs |")
    assert lines[2] == "| ota2_gain | dB | 48.25 | 47.5 | 52.12 |  |"


def test_other_conditions_split_rows():
    lines = read("values_crossings.csv").splitlines()
    assert "| cmp_resolve (vcm 0.35) | ns | 3.837 |  |  |  |" in lines
    assert "| cmp_resolve (vcm 0.6) | ns | 2.093 |  |  |  |" in lines
    assert "| capbank_tau (vcm 0.6) |  |  |  |  | 0.001566 |" in lines


def test_mode_either_spelling():
    assert crossings_table.column_and_case("tt mode=0.0") == ("tt slow", "")
    assert crossings_table.column_and_case("tt mode=1 vcm=0.6") == ("tt fast", "vcm 0.6")


def test_garbled_value():
    with pytest.raises(ValueError, match="garbled"):
        read("values_garbled.csv")


def test_garbled_condition():
    with pytest.raises(ValueError, match="unreadable"):
        crossings_table.column_and_case("tt mode")


def test_empty_file():
    with pytest.raises(ValueError, match="no figures"):
        crossings_table.table(["row,where,value,unit,netlist\n"])


def test_two_files_one_table():
    lines = crossings_table.read([CASES / "values_crossings.csv", CASES / "values_cmp.csv"])
    assert len(lines) == 8 and lines[0].startswith("row,where")
    text = crossings_table.table(lines)
    assert "ff_1p32_m40_wcs slow" in text.splitlines()[0]
    assert "| cmp_resolve (vcm 0.35) | ns | 3.837 |  |  |  | 1.375 |" in text.splitlines()


def test_files_with_other_columns():
    with pytest.raises(ValueError, match="other columns"):
        crossings_table.read([CASES / "values_crossings.csv", CASES / "values_short.csv"])


def test_empty_second_file():
    with pytest.raises(ValueError, match="empty"):
        crossings_table.read([CASES / "values_crossings.csv", CASES / "values_empty.csv"])
