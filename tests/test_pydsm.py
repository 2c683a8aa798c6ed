import numpy as np
import pytest

from storvo import model, spectrum
from tests.test_model import PERIOD, VALUES

from pydsm.delsig import simulateDSM

RECORD = 16384
TONES = list(range(5, 17))
AMPLITUDES = np.arange(-5.0, -0.75, 0.5)


def peer_sweep(ntf):
    """The same SNDR measurement on pydsm's simulation of the discrete-time loop (STF of one)."""
    signal_sum, error_sum = np.zeros(AMPLITUDES.size), np.zeros(AMPLITUDES.size)
    steps = np.arange(model.DISCARD + RECORD)
    for tone in TONES:
        for index, amplitude in enumerate(AMPLITUDES):
            bits = simulateDSM(10 ** (amplitude / 20) * np.sin(2 * np.pi * tone * steps / RECORD), ntf)[0]
            result = spectrum.analyse(np.ravel(bits)[model.DISCARD:], tone)
            power = 0.5 * 10 ** (result.signal_dbfs / 10)
            signal_sum[index] += power
            error_sum[index] += power / 10 ** (result.sndr_db / 10)
    return model.Sweep(AMPLITUDES, 10 * np.log10(signal_sum / error_sum))


def test_ntf_zeros_sit_at_the_resonance():
    zeros, poles, gain = model.discrete_ntf(VALUES, PERIOD)
    resonant = zeros[np.abs(np.imag(zeros)) > 1e-6]
    frequency = np.abs(np.angle(resonant)) / (2 * np.pi * PERIOD)
    expected = model.ideal.ntf_zeros(model.ideal.Loop.from_values(VALUES, PERIOD))
    # ntf_zeros leaves out Cz, which moves the resonance by a few parts in 1e5
    assert frequency == pytest.approx(expected, rel=1e-4)
    assert np.all(np.abs(poles) < 1) and gain == pytest.approx(1.0)


def test_peer_simulation_of_the_discrete_equivalent_agrees_within_one_db():
    own = model.sweep(VALUES, PERIOD, model.Effects(), AMPLITUDES, TONES, RECORD).peak[0]
    peer = peer_sweep(model.discrete_ntf(VALUES, PERIOD)).peak[0]
    assert abs(own - peer) < 1.0
