import shutil
from pathlib import Path

import numpy as np
import pytest

from storvo import ideal, spectrum

SPICE = Path(__file__).resolve().parents[1] / "spice"
PERIOD = 1 / 6.4e6
RECORD = 4096
TONE_BIN = 5


def nominal_loop():
    """The plan's starting values at typical: Rres is the T-network of 150 k, 20 k and 1 M."""
    values = {"rin1": 100e3, "rdac1": 100e3, "r2": 200e3, "rdac2": 590e3, "rz": 64.5e3, "c1": 7.35e-12,
              "c2": 1.84e-12, "rres_in": 150e3, "rres_shunt": 20e3, "rres_out": 1e6}
    return ideal.Loop.from_values(values, PERIOD)


def design_loop():
    """No resonator, c2 : c1 : c0 = 1 : 2 : 0.875, which maps onto NTF = (1 - 1/z)^2."""
    k1, k21 = 0.2, 0.5
    tz, ratio = 1 - np.sqrt(0.125), 1 + np.sqrt(0.125)
    c1, c2 = 5e-12, 2e-12
    return ideal.Loop(PERIOD, rin1=PERIOD / (k1 * c1), rdac1=PERIOD / (k1 * c1), r2=PERIOD / (k21 * c2),
                      rdac2=PERIOD / (ratio * k1 * k21 * c2), rz=tz * PERIOD / c2, rres=1e30, c1=c1, c2=c2)


def sine_run(loop, dbfs, cycles=RECORD + 32):
    amplitude = ideal.REFERENCE * 10 ** (dbfs / 20)
    return ideal.simulate(loop, cycles, amplitude, TONE_BIN / (RECORD * PERIOD), window=(33, cycles))


# KNOWN ANSWERS

def test_pulse_response_of_design_loop():
    # The DAC pulse runs from 0.5 Ts to 1.5 Ts, so by impulse invariance the sampled loop filter is
    # (2/z - 1/z^2) / (1 - 1/z)^2 times k1 k21, whose response is 0, 2, 3, 4, ...
    cycles = 12
    run = ideal.simulate(design_loop(), cycles, dac=np.eye(cycles)[0], initial=0.0)
    expected = 0.1 * np.concatenate(([0.0], np.arange(2, cycles + 1)))
    assert -run.v2_samples / ideal.REFERENCE == pytest.approx(expected, abs=1e-9)


def test_ntf_zeros_at_resonance():
    loop = nominal_loop()
    assert loop.rres == pytest.approx(16.15e6)
    resonance = 1 / (2 * np.pi * np.sqrt(loop.rres * loop.c1 * loop.r2 * loop.c2))
    zeros = ideal.ntf_zeros(loop)
    assert zeros == pytest.approx([resonance, resonance], rel=1e-3)

    # centred at 0.85 of the optimum fB / sqrt(3) for a 50 kHz band
    assert zeros[0] == pytest.approx(0.85 * 50e3 / np.sqrt(3), rel=0.05)


def test_stable_at_minus_4_dbfs():
    run = sine_run(nominal_loop(), -4)
    result = spectrum.analyse(run.decisions[32:], TONE_BIN)
    assert result.signal_dbfs == pytest.approx(-4, abs=0.1)
    assert 66 < result.sndr_db < 80
    assert run.v1_peak < 0.6 and run.v2_peak < 0.6


def test_overloaded_above_full_scale():
    stable = sine_run(nominal_loop(), -4)
    overloaded = sine_run(nominal_loop(), 20 * np.log10(1.5))
    assert overloaded.v1_peak > 5 * stable.v1_peak


def test_swings_follow_the_resistor_scale():
    loop = nominal_loop()
    run = sine_run(loop, -4, cycles=1024)
    scaled = ideal.Loop(**{**vars(loop), "rin1": loop.rin1 * 2, "rdac1": loop.rdac1 * 2,
                                       "rres": loop.rres * 2, "c1": loop.c1 / 2})
    assert sine_run(scaled, -4, cycles=1024).v1_peak == pytest.approx(run.v1_peak, rel=1e-6)


def test_skew_shifts_the_mean_by_the_late_charge():
    # At zero input about one cycle in two steps up. Each rising step held back by the skew leaves
    # 2 REFERENCE skew of charge out, so the loop moves its mean by 2 skew / Ts per rising step.
    loop, cycles, skew = nominal_loop(), 2048 + 32, 1e-9
    plain = ideal.simulate(loop, cycles).decisions[32:]
    late = ideal.simulate(loop, cycles, skew=skew).decisions[32:]
    early = ideal.simulate(loop, cycles, skew=-skew).decisions[32:]
    rising = np.count_nonzero(np.diff(late) > 0) / late.size
    assert late.mean() - plain.mean() == pytest.approx(2 * skew / PERIOD * rising, abs=2 / late.size)
    assert early.mean() - plain.mean() == pytest.approx(-(late.mean() - plain.mean()), abs=2 / late.size)


def test_skew_raises_the_second_harmonic():
    loop = nominal_loop()
    frequency = TONE_BIN / (RECORD * PERIOD)
    amplitude = ideal.REFERENCE * 10 ** (-4 / 20)
    levels = []
    for skew in (0.0, 100e-12):
        run = ideal.simulate(loop, RECORD + 32, amplitude, frequency, skew=skew)
        power = spectrum.analyse(run.decisions[32:], TONE_BIN).power
        levels.append(spectrum.harmonic_dbc(power, 2, TONE_BIN))
    assert levels[0] < -85 and levels[1] > -80


# NETLIST AND VALUES

def test_netlist_elements():
    elements = ideal.netlist_elements(SPICE)
    assert set(elements) == set(ideal.ELEMENTS)
    assert [instance.name for instance in elements["rz"]] == ["xrzp"]
    assert elements["c2"][0].model == "capbank"
    assert elements["r2"][0].model == "rppd"


def test_doubled_bank_is_summed(tmp_path):
    for name in ("integ1.spice", "integ2.spice"):
        shutil.copy(SPICE / name, tmp_path / name)
    text = (tmp_path / "integ2.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xc2p "))
    (tmp_path / "integ2.spice").write_text(text.replace(line, line + "\n" + line.replace("xc2p", "xc2pb")))
    elements = ideal.netlist_elements(tmp_path)
    assert len(elements["c2"]) == 2

    log = "\n".join(f"value_{role}_{index} = {1e-12 if role in ideal.CAPACITORS else 1e5:e}"
                    for role, instances in elements.items() for index in range(len(instances)))
    values = ideal.parse_values(log, elements)
    assert values["c2"] == pytest.approx(2e-12)
    assert values["c1"] == pytest.approx(1e-12)
    assert values["r2"] == pytest.approx(1e5)


def test_missing_element(tmp_path):
    for name in ("integ1.spice", "integ2.spice"):
        shutil.copy(SPICE / name, tmp_path / name)
    text = (tmp_path / "integ2.spice").read_text()
    (tmp_path / "integ2.spice").write_text("\n".join(line for line in text.splitlines()
                                                     if not line.startswith("xrzp ")))
    with pytest.raises(ValueError, match="for rz"):
        ideal.netlist_elements(tmp_path)


def test_lead_capacitor_delays_direct_path():
    # A step of DAC current reaches the output through Rz at once without Cz, and with Cz it rises
    # by 1 - exp(-t / (Rz Cz)).
    loop = design_loop()
    lead = ideal.Loop(**{**vars(loop), "cz": 0.1 * PERIOD / loop.rz})
    column = np.zeros(ideal.STATES)
    column[4] = 1.0
    quarter = PERIOD / 4
    for model, expected in ((loop, 1.0), (lead, 1 - np.exp(-2.5))):
        m = model.matrix(0.0)
        m[0] = 0.0
        state = ideal.expm(m * quarter) @ column
        direct = model.output() @ state + state[1]
        assert -direct == pytest.approx(expected * loop.rz / loop.rdac2, rel=1e-6)


def test_value_missing_from_log():
    elements = ideal.netlist_elements(SPICE)
    with pytest.raises(ValueError, match="no valid value"):
        ideal.parse_values("value_rin1_0 = 1.0e5\n", elements)


def test_values_deck_names_every_instance():
    elements = ideal.netlist_elements(SPICE)
    deck = ideal.values_deck(elements, 1, "header.spice", "netlist.spice")
    assert "x_c2_0 a_c2_0 b_c2_0 mode vdd 0 capbank unit_w=49.5u" in deck
    assert "x_rz_0 a_rz_0 b_rz_0 0 rppd w=0.5u l=63.35u b=0 m=1" in deck
    assert "x_cz_0 a_cz_0 b_cz_0 cap_cmim w=20u l=20u m=1" in deck
    assert "x_rz_1" not in deck and "x_cz_1" not in deck
