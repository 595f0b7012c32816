from pathlib import Path

import numpy as np
import pytest

from measure.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"


def rc_network_nodes(freq):
    omega = 2 * np.pi * freq
    cap = 1.0 / (1j * omega * 10e-15)
    shunt = 1.0 / (1.0 / 100.0 + 1.0 / (cap + 50.0))
    va = shunt / (50.0 + shunt)
    vb = va * 50.0 / (cap + 50.0)
    return va, vb


def test_ac_file_against_circuit():
    data = read_wrdata(CASES / "rc_ac.dat")
    assert list(data) == ["frequency", "v(a)", "v(b)"]
    assert data["frequency"].dtype == float
    assert np.iscomplexobj(data["v(a)"]) and np.iscomplexobj(data["v(b)"])
    assert data["frequency"][0] == 1e9 and data["frequency"][-1] == pytest.approx(100e9)
    va, vb = rc_network_nodes(data["frequency"])
    np.testing.assert_allclose(data["v(a)"], va, rtol=1e-6)
    np.testing.assert_allclose(data["v(b)"], vb, rtol=1e-6)


def test_noise_and_transient_files_are_real():
    noise = read_wrdata(CASES / "pad_noise.dat")
    assert list(noise) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert noise["inoise_spectrum"].dtype == float
    assert noise["frequency"].size == 8

    tran = read_wrdata(CASES / "rc_tran.dat")
    assert list(tran) == ["time", "v(b)"]
    assert tran.scale is tran["time"]
    assert tran["time"][0] == 0.0 and tran["time"][-1] == pytest.approx(0.2e-9)


def test_missing_vector_names_the_file():
    data = read_wrdata(CASES / "rc_ac.dat")
    with pytest.raises(ValueError, match="v\\(c\\)"):
        data["v(c)"]


def test_three_columns_under_one_name(tmp_path):
    path = tmp_path / "triple.dat"
    path.write_text(" frequency v(a) v(a) v(a)\n 1e9 1 2 3\n")
    with pytest.raises(ValueError, match="adjacent columns"):
        read_wrdata(path)


def test_unknown_scale(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" temp-sweep v(a)\n 0 1\n 1 2\n")
    with pytest.raises(ValueError, match="first column"):
        read_wrdata(path)


def test_dc_sweep_scale(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep ib\n 0.8 2e-6\n 0.9 -1e-6\n")
    data = read_wrdata(path)
    assert list(data["v-sweep"]) == [0.8, 0.9]
    path.write_text(" v-sweep ib\n 0.9 2e-6\n 0.8 -1e-6\n")
    with pytest.raises(ValueError, match="strictly increasing"):
        read_wrdata(path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.dat", "does not exist"),
        ("empty.dat", "empty"),
        ("no_header.dat", "not a header"),
        ("header_only.dat", "no data rows"),
        ("short_row.dat", "line 3 has 1 values"),
        ("bad_token.dat", "non-numeric value '-3.00777556e-O3'"),
        ("nan_value.dat", "non-finite"),
        ("nonmonotonic.dat", "not strictly increasing"),
    ],
)
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)
