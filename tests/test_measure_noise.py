from pathlib import Path

import numpy as np
import pytest
from scipy import constants

from measure.noise import noise_figure_db, worst_in_band
from measure.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"
KT290 = constants.k * 290.0


def source_noise(loss, ohms=50.0):
    return np.sqrt(4 * KT290 * ohms * loss)


def pad_inoise(series, shunt):
    """Input-referred noise of a T pad between 50 ohm ports, load noiseless."""
    # Output node voltage per unit current injected at each node, by nodal analysis.
    conductance = np.array(
        [
            [1 / 50 + 1 / series, -1 / series, 0.0],
            [-1 / series, 2 / series + 1 / shunt, -1 / series],
            [0.0, -1 / series, 1 / series + 1 / 50],
        ]
    )
    transfer = np.linalg.inv(conductance)[2]
    gain = transfer[0] / 50  # EMF behind the 50 ohm source
    power = 4 * KT290 * (
        transfer[0] ** 2 / 50
        + (transfer[0] - transfer[1]) ** 2 / series
        + transfer[1] ** 2 / shunt
        + (transfer[1] - transfer[2]) ** 2 / series
    )
    return np.sqrt(power) / gain


def test_matched_pad_from_nodal_analysis():
    # 3.0103 dB pad: series Z0 (k-1)/(k+1), shunt 2 Z0 k/(k^2-1), k = sqrt2
    k = np.sqrt(2.0)
    inoise = pad_inoise(50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1))
    assert noise_figure_db([inoise])[0] == pytest.approx(10 * np.log10(2.0), abs=1e-9)


def test_ngspice_pad_file():
    data = read_wrdata(CASES / "pad_noise.dat")
    nf = noise_figure_db(data["inoise_spectrum"])
    np.testing.assert_allclose(nf, 10 * np.log10(4.0), atol=1e-5)


def test_resistance_and_temperature_enter_once():
    density = source_noise(4.0)
    assert noise_figure_db([density])[0] == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db([density], source_ohms=25.0)[0] == pytest.approx(9.0309, abs=1e-4)
    assert noise_figure_db([density], temp_k=145.0)[0] == pytest.approx(9.0309, abs=1e-4)


@pytest.mark.parametrize(
    "values, message",
    [([], "empty"), ([1e-9, np.nan], "non-finite"), ([0.0], "positive"), ([source_noise(0.5)], "below the thermal")],
)
def test_bad_spectra_raise(values, message):
    with pytest.raises(ValueError, match=message):
        noise_figure_db(values)


def test_worst_in_band():
    freq = np.linspace(50e9, 70e9, 21)
    nf = 5.0 + 0.1 * (freq / 1e9 - 60.0) ** 2
    nf[freq == 60e9] = 9.0
    value, where = worst_in_band(freq, nf, (57e9, 64e9))
    assert (value, where) == (9.0, 60e9)

    nf[freq == 60e9] = 5.0
    value, where = worst_in_band(freq, nf, (57e9, 64e9))
    assert value == pytest.approx(6.6) and where == 64e9

    value, where = worst_in_band(freq, nf, (56.5e9, 63e9))
    assert value == pytest.approx(5.0 + 0.1 * 12.5) and where == 56.5e9


def test_worst_in_band_needs_coverage():
    freq = np.linspace(57e9, 63e9, 7)
    with pytest.raises(ValueError, match="does not cover"):
        worst_in_band(freq, np.full(7, 5.0), (57e9, 64e9))
    with pytest.raises(ValueError, match="points"):
        worst_in_band(np.linspace(57e9, 64e9, 8), np.full(7, 5.0), (57e9, 64e9))
