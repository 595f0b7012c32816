import numpy as np
import pytest

from measure.device import reversal_voltage, window_peak


def test_window_peak_of_a_sine_on_an_offset():
    time = np.linspace(0.0, 2e-9, 20001)
    signal = 1.2 + 0.25 * np.sin(2 * np.pi * 60.5e9 * time)
    signal[time < 0.5e-9] = 3.0
    assert window_peak(time, signal, 1e-9, 2e-9) == pytest.approx(1.45, abs=1e-5)
    assert window_peak(time, signal, 0.0, 2e-9) == 3.0


def test_window_peak_needs_the_window_inside_the_run():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError, match="does not cover"):
        window_peak(time, np.zeros(101), 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="non-finite"):
        window_peak(time, np.full(101, np.nan), 0.2e-9, 0.8e-9)


def test_reversal_of_a_falling_line():
    vce = np.arange(0.8, 2.5001, 0.01)
    base = 2e-6 * (1.75 - vce)
    assert reversal_voltage(vce, base, 1.2) == pytest.approx(1.75, abs=1e-9)


def test_reversal_takes_the_first_crossing_above_the_bias():
    vce = np.arange(0.8, 2.5001, 0.01)
    # zeros at 1.0, 1.6 and 2.2 V, falling through zero at 1.0 V and 1.6 V
    falling_first = -1e-6 * (vce - 1.0) * (vce - 1.6) * (vce - 2.2)
    assert reversal_voltage(vce, falling_first, 0.9) == pytest.approx(1.0, abs=1e-6)
    falling_second = 1e-6 * (vce - 1.0) * (vce - 1.6) * (vce - 2.2)
    assert reversal_voltage(vce, falling_second, 1.2) == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("base, message", [
    (lambda v: 1e-6 * np.ones_like(v), "does not reverse"),
    (lambda v: -1e-6 * np.ones_like(v), "already reversed"),
])
def test_reversal_fails_without_a_crossing(base, message):
    vce = np.arange(0.8, 2.5001, 0.01)
    with pytest.raises(ValueError, match=message):
        reversal_voltage(vce, base(vce), 1.2)


def test_reversal_rejects_a_garbled_sweep():
    vce = np.arange(0.8, 2.5001, 0.01)
    with pytest.raises(ValueError):
        reversal_voltage(vce[::-1], 1.75 - vce, 1.2)
    with pytest.raises(ValueError):
        reversal_voltage(vce, (1.75 - vce)[:-1], 1.2)
    with pytest.raises(ValueError, match="does not cover"):
        reversal_voltage(vce, 1.75 - vce, 3.0)
