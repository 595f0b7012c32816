import math

import numpy as np
import pytest

from measure.response import db_at, peak_frequency


def tank_impedance(freq, resistance=100.0, inductance=80e-12, capacitance=80e-15):
    omega = 2 * np.pi * freq
    return 1.0 / (1.0 / resistance + 1.0 / (1j * omega * inductance) + 1j * omega * capacitance)


def test_tank_peak_at_its_resonance():
    freq = np.linspace(40e9, 80e9, 4001)
    resonance = 1.0 / (2 * math.pi * math.sqrt(80e-12 * 80e-15))  # 62.9 GHz
    assert peak_frequency(freq, np.abs(tank_impedance(freq))) == pytest.approx(resonance, abs=10e6)


def test_higher_of_two_peaks_in_either_order():
    freq = np.linspace(40e9, 80e9, 401)
    low = np.exp(-((freq - 50e9) / 2e9) ** 2)
    high = np.exp(-((freq - 70e9) / 2e9) ** 2)
    assert peak_frequency(freq, low + 2 * high) == pytest.approx(70e9)
    assert peak_frequency(freq, 2 * low + high) == pytest.approx(50e9)


def test_peak_at_the_sweep_edge_raises():
    freq = np.linspace(40e9, 80e9, 41)
    with pytest.raises(ValueError, match="no peak"):
        peak_frequency(freq, freq)
    with pytest.raises(ValueError, match="no peak"):
        peak_frequency(freq, -freq)


def test_db_at_known_values():
    freq = np.array([50e9, 60e9, 70e9])
    response = np.array([1.0, -10j, 100.0])
    assert db_at(freq, response, 60e9) == pytest.approx(20.0, abs=1e-12)
    assert db_at(freq, response, 65e9) == pytest.approx(30.0, abs=1e-12)
    assert db_at(freq, response, 50e9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("freq, values, at", [
    ([60e9, 50e9, 70e9], [1.0, 2.0, 3.0], 60e9),
    ([50e9, 60e9], [1.0, 2.0, 3.0], 55e9),
    ([50e9, 60e9, 70e9], [1.0, np.nan, 3.0], 55e9),
    ([50e9, 60e9, 70e9], [1.0, 2.0, 3.0], 75e9),
    ([50e9, 60e9, 70e9], [1.0, 0.0, 3.0], 55e9),
])
def test_db_at_rejects_garbled_input(freq, values, at):
    with pytest.raises(ValueError):
        db_at(np.array(freq), np.array(values), at)


def test_peak_rejects_garbled_input():
    with pytest.raises(ValueError):
        peak_frequency(np.array([50e9, 40e9, 60e9]), np.array([1.0, 2.0, 1.0]))
    with pytest.raises(ValueError):
        peak_frequency(np.array([50e9, 60e9, 70e9]), np.array([1.0, np.inf, 1.0]))
