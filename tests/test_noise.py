import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from storvo import noise

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# DEVICE SPLIT

RESONATOR_NAMES = [f"onoise_n.xint2.{block}.nr1" for block in noise.RESONATOR]


def breakdown(first_density, second_density, gain=10.0):
    """Names and values of a noise output with first-integrator devices, the resonator, the second
    OTA and a bench resistor, each device with one component entry."""
    first = ["onoise_n.xint1.xota.x4.nsg13_lv_pmos", "onoise_n.xint1.xrinp.nr1", "onoise_n.xdac.xmdpp.nsg13_lv_pmos"]
    first += RESONATOR_NAMES
    second = ["onoise_n.xint2.xota.x7.nsg13_lv_nmos", "onoise_rvrefp"]
    devices = first + second
    frequency = np.array([10.0, 1e3, 1e5])
    out_first = np.array(first_density) * gain
    out_second = np.array(second_density) * gain
    per_first = out_first / math.sqrt(len(first))
    per_second = out_second / math.sqrt(len(second))
    total_out = np.sqrt(out_first ** 2 + out_second ** 2)

    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, total_out / gain, total_out]
    for name in devices:
        level = per_first if name in first else per_second
        names += [name, name + "_flicker"]
        columns += [level, level * 0.6]
    return names, np.array(columns).T


def test_split_known_densities():
    names, values = breakdown([3e-6, 1e-6, 2e-7], [1e-6, 2e-7, 1e-7])
    frequency, first, total = noise.split_spectra(names, values)
    assert frequency == pytest.approx([10, 1e3, 1e5])
    assert first == pytest.approx([9e-12, 1e-12, 4e-14])
    assert total == pytest.approx([1e-11, 1.04e-12, 5e-14])


def test_split_other_way_round():
    names, values = breakdown([1e-6, 2e-7, 1e-7], [3e-6, 1e-6, 2e-7])
    _, first, total = noise.split_spectra(names, values)
    assert first == pytest.approx([1e-12, 4e-14, 1e-14])
    assert total == pytest.approx([1e-11, 1.04e-12, 5e-14])


def test_split_that_does_not_add_up_fails():
    names, values = breakdown([3e-6, 1e-6, 2e-7], [1e-6, 2e-7, 1e-7])
    values[:, names.index("onoise_spectrum")] *= 1.1
    with pytest.raises(ValueError, match="add up"):
        noise.split_spectra(names, values)


def test_split_without_resonator_fails():
    names, values = breakdown([3e-6, 1e-6, 2e-7], [1e-6, 2e-7, 1e-7])
    names = [name.replace(".xrshunt.", ".xrother.") for name in names]
    with pytest.raises(ValueError, match="xrshunt"):
        noise.split_spectra(names, values)


def test_split_without_first_integrator_fails():
    names, values = breakdown([3e-6, 1e-6, 2e-7], [1e-6, 2e-7, 1e-7])
    names = [name.replace(".xint1.", ".xint9.") for name in names]
    with pytest.raises(ValueError, match="first integrator or resonator devices missing"):
        noise.split_spectra(names, values)


def test_split_without_devices_fails():
    names, values = breakdown([3e-6, 1e-6, 2e-7], [1e-6, 2e-7, 1e-7])
    with pytest.raises(ValueError, match="no device noise"):
        noise.split_spectra(names[:3], values[:, :3])


@pytest.mark.parametrize("device, first", [
    ("n.xint1.xota.x4.nsg13_lv_pmos", True),
    ("n.xint1.xrdacp.nr1", True),
    ("n.xdac.xmdnn.nsg13_lv_nmos", True),
    ("n.xint2.xrtop.nr1", True),
    ("n.xint2.xrshunt.nr1", True),
    ("n.xint2.xr2p.nr1", False),
    ("n.xint2.xota.x7.nsg13_lv_nmos", False),
    ("n.xbias.xmmbn.nsg13_lv_nmos", False),
    ("rvrefp", False),
])
def test_first_block_membership(device, first):
    assert noise.is_first_block(device) is first


# OPERATING POINT

GOOD_POINT = {"out1cm": 0.508, "out2cm": 0.517, "out1dm": -4e-12, "out2dm": 2e-12}


def test_operating_point_in_range():
    noise.check_operating_point(GOOD_POINT, 1.2)


@pytest.mark.parametrize("name, value, message", [
    ("out1cm", 1.1, "out1 common mode"),
    ("out2cm", 0.05, "out2 common mode"),
    ("out1dm", -0.4, "out1 output difference"),
    ("out2dm", 0.02, "out2 output difference"),
])
def test_operating_point_latched(name, value, message):
    with pytest.raises(ValueError, match=message):
        noise.check_operating_point({**GOOD_POINT, name: value}, 1.2)


def test_operating_point_near_low_supply():
    with pytest.raises(ValueError, match="out1 common mode"):
        noise.check_operating_point({**GOOD_POINT, "out1cm": 0.9}, 1.08)


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    """The raw file that noise_divider.sp writes, made here so that no waveform is committed."""
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "noise_divider.sp", folder)
    subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=folder, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    return folder / "noise_divider.raw"


def test_read_raw_known_divider(divider_raw):
    # written by noise_divider.sp: two 1 kohm resistors at 27 C give 4kT * 500 ohm at the output,
    # and the output sees half the input
    names, values = noise.read_raw(divider_raw)
    output = values[:, names.index("onoise_spectrum")]
    referred = values[:, names.index("inoise_spectrum")]
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 500)
    assert values[:, names.index("frequency")] == pytest.approx([1e3, 1e4])
    assert output == pytest.approx([thermal, thermal], rel=1e-4)
    assert referred == pytest.approx([2 * thermal, 2 * thermal], rel=1e-4)
    assert "onoise_r1_thermal" in names


def test_read_raw_cut_short(tmp_path, divider_raw):
    data = divider_raw.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(ValueError, match="bytes of data"):
        noise.read_raw(path)


def test_read_raw_garbled_header(tmp_path, divider_raw):
    data = divider_raw.read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(ValueError, match="garbled header"):
        noise.read_raw(path)


def test_read_raw_nan(tmp_path, divider_raw):
    data = bytearray(divider_raw.read_bytes())
    data[-8:] = np.array([np.nan]).astype("<f8").tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(ValueError, match="NaN"):
        noise.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run output"):
        noise.read_raw(tmp_path / "absent.raw")


LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
rppd_density = 4.5230000000e-08
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
rppd_ohm = 1.1000000000e+05
"""


def test_read_printed_values():
    assert noise.read_printed(LOG, ("rppd_density", "rppd_ohm")) == {"rppd_density": 4.523e-8, "rppd_ohm": 1.1e5}
    assert noise.analysis_temperature(LOG) == 85.0


def test_read_printed_missing():
    with pytest.raises(ValueError, match="printed no rppd_ohm"):
        noise.read_printed(LOG.replace("rppd_ohm", "rppd_other"), ("rppd_ohm",))


def test_read_printed_garbled():
    with pytest.raises(ValueError, match="garbled"):
        noise.read_printed(LOG.replace("1.1000000000e+05", "1.10000#0000e+05"), ("rppd_ohm",))


def test_read_printed_nan():
    with pytest.raises(ValueError, match="nan"):
        noise.read_printed(LOG.replace("1.1000000000e+05", "nan"), ("rppd_ohm",))


def test_temperature_missing_or_mixed():
    with pytest.raises(ValueError, match="one analysis temperature"):
        noise.analysis_temperature("rppd_ohm = 1e5\n")
    with pytest.raises(ValueError, match="one analysis temperature"):
        noise.analysis_temperature(LOG.replace("TEMP = 85", "TEMP = 27", 1))
