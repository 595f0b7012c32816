from pathlib import Path

import numpy as np
import pytest

from measure.spicedata import read_wrdata
from measure.transient import period_mean, ringing, tone_phasor, transducer_gain_db

CASES = Path(__file__).parent / "cases" / "measure"
F = 60.5e9
OMEGA = 2 * np.pi * F


def uneven_grid(t_end, points_per_period, seed=3):
    rng = np.random.default_rng(seed)
    mean_step = 1 / (F * points_per_period)
    steps = mean_step * rng.uniform(0.2, 1.8, size=int(t_end / mean_step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_end]


def test_phasor_on_uneven_grid():
    time = uneven_grid(0.5e-9, 200)
    signal = 0.7 + 0.25 * np.cos(OMEGA * time + 0.6) + 0.1 * np.cos(2 * OMEGA * time - 1.0)
    phasor = tone_phasor(time, signal, F, 0.45e-9, 20)
    assert abs(phasor) == pytest.approx(0.25, rel=3e-4)
    assert np.angle(phasor) == pytest.approx(0.6, abs=3e-4)


def test_phasor_sign_of_sine():
    time = uneven_grid(0.3e-9, 100, seed=11)
    phasor = tone_phasor(time, 2.0 * np.sin(OMEGA * time), F, time[-1], 12)
    assert phasor.real == pytest.approx(0.0, abs=2e-3)
    assert phasor.imag == pytest.approx(-2.0, rel=2e-3)


def test_phasor_is_exact_for_piecewise_linear_signal():
    # Includes steps far below a degree of phase, where the series form is used.
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate((uneven_grid(0.2e-9, 40), 0.1e-9 + 1e-16 * np.arange(1, 30))))
    signal = rng.normal(size=time.size)
    t_stop, periods = 0.19e-9, 9
    phasor = tone_phasor(time, signal, F, t_stop, periods)

    t_start = t_stop - periods / F
    fine = np.linspace(t_start, t_stop, 2_000_001)
    integrand = np.interp(fine, time, signal) * np.exp(-1j * OMEGA * fine)
    expected = 2 * np.trapezoid(integrand, fine) / (t_stop - t_start)
    assert phasor == pytest.approx(expected, abs=1e-6)


def rc_network_phasor():
    # Source phasor of sin is -j, dividing through 50 ohm, 100 ohm || (10 fF + 50 ohm).
    cap = 1 / (1j * OMEGA * 10e-15)
    shunt = 1 / (1 / 100 + 1 / (cap + 50))
    return -1j * shunt / (50 + shunt) * 50 / (cap + 50)


def test_phasor_from_ngspice_transient():
    data = read_wrdata(CASES / "rc_tran.dat")
    phasor = tone_phasor(data["time"], data["v(b)"], F, 0.2e-9, 6)
    expected = rc_network_phasor()
    assert abs(phasor) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(phasor / expected) == pytest.approx(0.0, abs=2e-3)


def test_phasor_window_checks():
    time = uneven_grid(0.2e-9, 40)
    signal = np.cos(OMEGA * time)
    with pytest.raises(ValueError, match="before the first sample"):
        tone_phasor(time, signal, F, 0.1e-9, 7)
    with pytest.raises(ValueError, match="after the last sample"):
        tone_phasor(time, signal, F, 0.3e-9, 2)
    with pytest.raises(ValueError, match="whole number"):
        tone_phasor(time, signal, F, 0.15e-9, 2.5)
    coarse = uneven_grid(0.2e-9, 10)
    with pytest.raises(ValueError, match="too coarse"):
        tone_phasor(coarse, np.cos(OMEGA * coarse), F, 0.15e-9, 4)
    bad = signal.copy()
    bad[5] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        tone_phasor(time, bad, F, 0.15e-9, 4)
    with pytest.raises(ValueError, match="points"):
        tone_phasor(time, signal[:-1], F, 0.15e-9, 4)


def test_period_mean():
    time = uneven_grid(0.3e-9, 100)
    current = 12e-6 + 3e-6 * np.sin(OMEGA * time + 0.4) + 1e-6 * np.cos(3 * OMEGA * time)
    assert period_mean(time, current, F, 0.29e-9, 10) == pytest.approx(12e-6, rel=1e-4)
    with pytest.raises(ValueError, match="before the first sample"):
        period_mean(time, current, F, 0.1e-9, 10)


def test_transducer_gain_hand_numbers():
    # 50 ohm load straight on a 50 ohm source takes all the available power.
    assert transducer_gain_db(0.5, 1.0, 50.0, 50.0) == pytest.approx(0.0, abs=1e-12)
    # 100 ohm on 50 ohm loses 1 - (1/3)^2.
    assert transducer_gain_db(2 / 3, 1.0) == pytest.approx(10 * np.log10(8 / 9), abs=1e-12)
    assert transducer_gain_db(1.0, 1.0) == pytest.approx(10 * np.log10(2.0), abs=1e-12)
    assert transducer_gain_db(0.3 - 0.4j, 0.1) == pytest.approx(20 * np.log10(5.0) + 10 * np.log10(2.0), abs=1e-12)
    with pytest.raises(ValueError, match="positive"):
        transducer_gain_db(-0.5, 1.0)
    with pytest.raises(ValueError, match="finite"):
        transducer_gain_db(0.5, float("nan"))


def test_ringing_ignores_drift():
    time = uneven_grid(1e-9, 50)
    drift = 0.8 + 0.05 * time / 1e-9
    assert ringing(time, drift, 0.2e-9, 0.9e-9) == pytest.approx(0.0, abs=1e-12)

    signal = drift + 1e-3 * np.cos(2 * np.pi * 20e9 * (time - 0.55e-9))
    assert ringing(time, signal, 0.2e-9, 0.9e-9) == pytest.approx(2e-3, rel=2e-3)


def test_ringing_window_checks():
    time = uneven_grid(1e-9, 50)
    signal = np.zeros_like(time)
    with pytest.raises(ValueError, match="outside"):
        ringing(time, signal, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="before t_stop"):
        ringing(time, signal, 0.5e-9, 0.4e-9)
    with pytest.raises(ValueError, match="fewer than 8"):
        ringing(time, signal, 0.5e-9, 0.5e-9 + 1e-15)
