from pathlib import Path

import shutil
import subprocess

import numpy as np
import pytest
from scipy import constants

from measure.noise import noise_figure_db, worst_in_band
from measure.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"
KT290 = constants.k * 290.0


def added_noise(excess, ohms=50.0):
    """Input-referred added noise that gives a noise factor of 1 + excess."""
    return np.sqrt(4 * KT290 * ohms * excess)


def pad_inoise(series, shunt, kelvin=290.0):
    """Input-referred added noise of a T pad at kelvin between 50 ohm ports, source and load noiseless."""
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
    power = 4 * constants.k * kelvin * (
        (transfer[0] - transfer[1]) ** 2 / series
        + transfer[1] ** 2 / shunt
        + (transfer[1] - transfer[2]) ** 2 / series
    )
    return np.sqrt(power) / gain


def pad_factor(loss, kelvin):
    """Noise factor of a matched attenuator at kelvin: 1 + (L - 1) T / 290 K."""
    return 1.0 + (loss - 1.0) * kelvin / 290.0


def test_matched_pad_from_nodal_analysis():
    # 3.0103 dB pad: series Z0 (k-1)/(k+1), shunt 2 Z0 k/(k^2-1), k = sqrt2
    k = np.sqrt(2.0)
    for kelvin in (290.0, 358.15):
        inoise = pad_inoise(50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1), kelvin)
        expected = 10 * np.log10(pad_factor(2.0, kelvin))
        assert noise_figure_db([inoise])[0] == pytest.approx(expected, abs=1e-9)


def test_ngspice_pad_file_at_85_c():
    # A 6.02 dB pad at 85 C: F = 1 + 3 x 358.15 / 290 = 4.705, or 6.726 dB. A source
    # at the die temperature rather than 290 K would read 7.02 dB.
    data = read_wrdata(CASES / "pad_noise.dat")
    nf = noise_figure_db(data["inoise_spectrum"])
    np.testing.assert_allclose(nf, 10 * np.log10(pad_factor(4.0, 358.15)), atol=1e-5)


def test_resistance_and_temperature_enter_once():
    density = added_noise(3.0)
    assert noise_figure_db([density])[0] == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db([density], source_ohms=25.0)[0] == pytest.approx(8.4510, abs=1e-4)
    assert noise_figure_db([density], temp_k=145.0)[0] == pytest.approx(8.4510, abs=1e-4)


@pytest.mark.parametrize(
    "values, message",
    [([], "empty"), ([1e-9, np.nan], "non-finite"), ([0.0], "positive")],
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


# NOISE BENCH WITH A RESISTIVE DUT

PAD_DUT = """
.subckt lna rfin outp outn tx te det detref vdd vss routes=1
r1 rfin mid 16.6666666667
r2 mid vss 66.6666666667
r3 mid outp 16.6666666667
.ends lna
"""


def bench_noise_figure(tmp_path, temp_c):
    """The noise bench deck with a matched 6.02 dB pad in place of the amplifier."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH, so the noise bench cannot be checked")
    deck = (ROOT / "benches" / "noise.sp").read_text()
    include = ".include ../netlist/lna.sp\n"
    assert include in deck
    deck = deck.replace(include, PAD_DUT + f".temp {temp_c}\n")
    folder = tmp_path / f"at_{temp_c}"
    folder.mkdir()
    shutil.copy(ROOT / "benches" / "bondwire.sp", folder)
    (folder / "run.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    data = read_wrdata(folder / "noise.txt")
    return noise_figure_db(data["inoise_spectrum"])


def test_noise_bench_source_is_at_290_k(tmp_path):
    # For a passive network at T, F - 1 = (T / 290 K)(1/Ga - 1), so the excess noise
    # of the same pad at 85 C and at 16.85 C stands in the ratio 358.15 / 290. A source
    # that follows the die temperature breaks the ratio.
    hot = 10 ** (bench_noise_figure(tmp_path, 85) / 10) - 1
    reference = 10 ** (bench_noise_figure(tmp_path, 16.85) / 10) - 1
    np.testing.assert_allclose(hot / reference, 358.15 / 290.0, rtol=1e-4)
    # the 30 fF pad and the 20 fF load mismatch the pad a little, so 1/Ga is near 4
    assert np.all((reference > 2.8) & (reference < 4.0))
