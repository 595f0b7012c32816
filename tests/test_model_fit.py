import math

import numpy as np
import pytest
from scipy import special

from measure import model
from measure.response import peak_frequency
from measure.testmode import thermal_voltage

FREQ = np.linspace(40e9, 80e9, 161)
BAND = model.FIT_BAND

INPUT = model.InputNetwork(cpad=40e-15, r=30.0, l=250e-12, c=35e-15)
LOAD = model.StageOneLoad(g=1e-4, l=55e-12, c=20e-15, rx=12.0, cx=120e-15)
BALUN = model.BalunLoad(g=2e-4, l=50e-12, c=117e-15, rs=60.0, ls=60e-12)
GM1, GM2 = 0.044, 0.064
NOISE = (4.9e-19, 2e-24, 3.5e-22)
EN2 = 4.1e-19
DETECTOR = {"k": 0.43, "te": 1.5, "drop": 0.29, "amplitude": 0.04}
RATIO1, RATIO2 = 0.85, 0.83
TEMP_C = 27.0


def close(actual, expected, rtol):
    return abs(actual - expected) <= rtol * abs(expected)


# SERIES RLC

def test_input_fit_recovers_a_known_resonance_and_q():
    part, worst = model.fit_input(FREQ, model.input_impedance(FREQ, INPUT), BAND)
    for name in INPUT._fields:
        assert close(getattr(part, name), getattr(INPUT, name), 1e-3), name
    resonance = 1.0 / (2.0 * math.pi * math.sqrt(part.l * part.c))
    quality = 2.0 * math.pi * resonance * part.l / part.r
    assert close(resonance, 1.0 / (2.0 * math.pi * math.sqrt(250e-12 * 35e-15)), 1e-3)
    assert close(quality, 2.0 * math.pi * 53.8e9 * 250e-12 / 30.0, 5e-3)
    assert worst < 0.01


def test_input_fit_refuses_a_curve_that_is_no_series_rlc():
    rippled = (50.0 + 0j) * (1.0 + 0.8 * np.sin(2.0 * math.pi * FREQ / 2e9))
    with pytest.raises(ValueError):
        model.fit_input(FREQ, rippled, BAND)


# TANKS

def test_stage_one_tank_is_recovered_without_a_factor_of_two():
    part, worst = model.fit_stage_one_load(FREQ, model.stage_one_impedance(FREQ, LOAD), BAND)
    for name in ("l", "c", "rx", "cx"):
        assert close(getattr(part, name), getattr(LOAD, name), 0.02), name
    assert worst < 0.05


def test_stage_one_tank_follows_a_doubled_loss():
    lossy = LOAD._replace(rx=2.0 * LOAD.rx)
    part, _ = model.fit_stage_one_load(FREQ, model.stage_one_impedance(FREQ, lossy), BAND)
    assert close(part.rx, 2.0 * LOAD.rx, 0.02)


@pytest.mark.parametrize("turns", [2.0, 1.6])
def test_balun_fit_recovers_tank_loss_leakage_and_turns(turns):
    balun = BALUN._replace(turns=turns)
    primary, transfer = model.balun_curves(FREQ, balun)
    part, worst = model.fit_balun(FREQ, primary, transfer, BAND)
    for name in ("l", "c", "rs", "ls", "turns"):
        assert close(getattr(part, name), getattr(balun, name), 0.02), name
    assert worst < 0.05
    assert close(peak_frequency(FREQ, np.abs(model.balun_curves(FREQ, part)[0])),
                 peak_frequency(FREQ, np.abs(primary)), 0.01)


# GAIN AND NOISE

def test_scale_is_the_gain_between_curves():
    unit = model.stage_one_impedance(FREQ, LOAD)
    scale, worst = model.fit_scale(FREQ, 0.05 * unit, unit, BAND)
    assert close(scale, 0.05, 1e-9)
    assert worst < 1e-9


def test_scale_refuses_a_curve_of_another_shape():
    unit = model.stage_one_impedance(FREQ, LOAD)
    with pytest.raises(ValueError):
        model.fit_scale(FREQ, unit * (FREQ / 52e9) ** 6, unit, BAND)


def test_noise_powers_are_recovered():
    shapes = model.stage_one_noise_shapes(FREQ, INPUT, LOAD, GM1)
    measured = sum(power * shape for power, shape in zip(NOISE, shapes)) + 1e-18
    powers, worst = model.fit_noise(FREQ, measured, shapes, np.full(FREQ.shape, 1e-18), BAND)
    for found, expected in zip(powers, NOISE):
        assert close(found, expected, 0.01)
    assert worst < 0.01


def test_noise_fit_refuses_a_negative_density():
    shapes = model.stage_one_noise_shapes(FREQ, INPUT, LOAD, GM1)
    with pytest.raises(ValueError):
        model.fit_noise(FREQ, -shapes[0], shapes, np.zeros(FREQ.shape), BAND)


# COMPRESSION

def test_tanh_ratio_has_its_known_limits():
    assert close(model.tanh_gain_ratio(0.1), 1.0 - 0.1**2 / 4.0, 1e-5)
    assert close(model.tanh_gain_ratio(1000.0), 4.0 / (math.pi * 1000.0), 1e-3)


def test_compression_limit_round_trip():
    ratio = model.tanh_gain_ratio(0.05 * 0.1 / 3e-3)
    assert close(model.compression_limit(0.05, 0.1, ratio), 3e-3, 1e-6)


def test_compression_limit_refuses_a_drive_without_compression():
    with pytest.raises(ValueError):
        model.compression_limit(0.05, 0.1, 1.01)


# BLOCK RUNS

def write_wrdata(path, scale_name, scale, vectors):
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def tone(time, amplitude):
    return amplitude * np.sin(2.0 * math.pi * model.TONE_HZ * time)


def synthetic_run(folder):
    """Block runs of an amplifier that is exactly the model, with known parameters."""
    w = model.omega(FREQ)
    zin = model.input_impedance(FREQ, INPUT)
    rfin = zin / (zin + model.SOURCE_OHMS)
    c2 = GM1 * model.base_voltage(FREQ, INPUT) * model.stage_one_impedance(FREQ, LOAD)
    primary, transfer = model.balun_curves(FREQ, BALUN)
    stage_two = GM2 * primary * transfer
    write_wrdata(folder / "amplifier_ac.txt", "frequency", FREQ, {
        "v(rfin)": rfin, "v(c2)": c2,
        "v(outp)": 0.5 * c2 * stage_two, "v(outn)": -0.5 * c2 * stage_two})
    write_wrdata(folder / "amplifier_load.txt", "frequency", FREQ,
                 {"v(c2)": model.stage_one_impedance(FREQ, LOAD)})
    write_wrdata(folder / "stage2_ac.txt", "frequency", FREQ, {
        "v(c2)": np.ones_like(w) + 0j, "v(c3)": GM2 * primary, "v(vdd3)": 0 * primary,
        "v(outp)": 0.5 * stage_two, "v(outn)": -0.5 * stage_two})
    write_wrdata(folder / "stage2_load.txt", "frequency", FREQ, {
        "v(c3)": primary, "v(vdd3)": 0 * primary, "v(outp)": 0.5 * primary * transfer,
        "v(outn)": -0.5 * primary * transfer})

    noise_freq = np.linspace(50e9, 70e9, 81)
    primary_n, transfer_n = model.balun_curves(noise_freq, BALUN)
    gain_two = np.abs(GM2 * primary_n * transfer_n) ** 2
    loss = model.thermal_psd(BALUN.rs, TEMP_C) * np.abs(model.balun_loss_transfer(noise_freq, BALUN)) ** 2
    stage_two_noise = EN2 * gain_two + loss
    shapes = model.stage_one_noise_shapes(noise_freq, INPUT, LOAD, GM1)
    whole = sum(power * shape for power, shape in zip(NOISE, shapes)) * gain_two + stage_two_noise
    write_wrdata(folder / "stage2_noise.txt", "frequency", noise_freq, {"onoise_spectrum": np.sqrt(stage_two_noise)})
    write_wrdata(folder / "amplifier_noise_out.txt", "frequency", noise_freq,
                 {"inoise_spectrum": np.sqrt(whole), "onoise_spectrum": np.sqrt(whole)})

    index = int(np.argmin(np.abs(FREQ - model.TONE_HZ)))
    time = np.arange(0.0, 1e-9 + 1e-16, 0.2e-12)
    write_wrdata(folder / "amplifier_tone.txt", "time", time, {
        "v(source)": tone(time, model.AMPLIFIER_TONE_EMF),
        "v(c2)": tone(time, RATIO1 * abs(c2[index]) * model.AMPLIFIER_TONE_EMF)})
    drive = 0.25
    write_wrdata(folder / "stage2_tone.txt", "time", time, {
        "v(c2)": tone(time, drive), "v(outp)": tone(time, 0.5 * RATIO2 * abs(stage_two[index]) * drive),
        "v(outn)": tone(time, -0.5 * RATIO2 * abs(stage_two[index]) * drive)})

    time = np.arange(0.0, model.DETECTOR_STOP + 1e-16, 0.4e-12)
    ratio = special.i0(DETECTOR["k"] * DETECTOR["amplitude"] / thermal_voltage(TEMP_C))
    te = np.full(time.shape, DETECTOR["te"])
    det = np.where(time > 0.0, DETECTOR["te"] - DETECTOR["drop"] * ratio, DETECTOR["te"] - DETECTOR["drop"])
    write_wrdata(folder / "detector_tone.txt", "time", time, {
        "v(outp)": tone(time, DETECTOR["amplitude"]), "v(outn)": tone(time, -DETECTOR["amplitude"]),
        "v(te)": te, "v(det)": det, "v(detref)": te - DETECTOR["drop"]})
    return "stage1_current = 4.9e-03\nstage2_current = 5.8e-03\n"


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    return folder, synthetic_run(folder)


def test_extraction_recovers_the_parameters_of_its_own_model(block_runs):
    folder, log = block_runs
    card, fits, curves = model.extract(folder, log, TEMP_C)
    expected = {"cpad": INPUT.cpad, "rin": INPUT.r, "lin": INPUT.l, "cin": INPUT.c, "gm1": GM1,
                "l1": LOAD.l, "cx2": LOAD.cx, "gm2": GM2, "l2": BALUN.l, "c2": BALUN.c, "rs": BALUN.rs,
                "kdet": DETECTOR["k"], "idet0": DETECTOR["drop"] / model.DETECTOR_OHMS}
    for name, value in expected.items():
        assert close(card[name], value, 0.02), name
    assert close(card["en2"], EN2, 0.02)
    assert close(card["en1"] + card["ib1"] + card["ic1"], sum(NOISE), 0.05)
    assert close(card["imax1"], model.compression_limit(GM1, abs(model.base_voltage(
        np.array([model.TONE_HZ]), INPUT)[0]) * model.AMPLIFIER_TONE_EMF, RATIO1), 0.02)
    assert max(fits.values()) < 0.1
    assert curves["bias1"] == 4.9e-3


BLOCK_FILES = ("amplifier_ac.txt", "amplifier_load.txt", "stage2_ac.txt", "stage2_load.txt",
               "stage2_noise.txt", "amplifier_noise_out.txt", "amplifier_tone.txt", "stage2_tone.txt",
               "detector_tone.txt")


@pytest.mark.parametrize("name", BLOCK_FILES)
def test_a_missing_block_run_fails(block_runs, tmp_path, name):
    folder, log = block_runs
    for other in BLOCK_FILES:
        if other != name:
            (tmp_path / other).write_bytes((folder / other).read_bytes())
    with pytest.raises(ValueError):
        model.extract(tmp_path, log, TEMP_C)


@pytest.mark.parametrize("name", BLOCK_FILES)
def test_a_garbled_block_run_fails(block_runs, tmp_path, name):
    folder, log = block_runs
    for other in BLOCK_FILES:
        (tmp_path / other).write_bytes((folder / other).read_bytes())
    lines = (tmp_path / name).read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.extract(tmp_path, log, TEMP_C)


def test_a_block_log_without_its_stage_currents_fails(block_runs):
    folder, _ = block_runs
    with pytest.raises(ValueError):
        model.extract(folder, "stage1_current = 4.9e-03\n", TEMP_C)


def test_compression_point_interpolates_the_first_crossing():
    levels = [-30.0, -25.0, -20.0, -15.0, -10.0]
    gains = [20.0, 19.8, 19.5, 18.9, 18.0]
    assert close(model.compression_point(levels, gains), -20.0 + 0.5 / 0.6 * 5.0, 1e-12)


def test_compression_point_needs_a_compressed_level_and_matching_lists():
    with pytest.raises(ValueError):
        model.compression_point([-30.0, -20.0, -10.0], [20.0, 19.9, 19.5])
    with pytest.raises(ValueError):
        model.compression_point([-30.0, -20.0], [20.0, 19.9, 18.0])
    with pytest.raises(ValueError):
        model.compression_point([-20.0, -30.0, -10.0], [20.0, 19.9, 18.0])


# FIGURES

def test_transducer_gain_of_a_known_output():
    # 1 V EMF from 50 ohm makes 2.5 mW available, which 0.707 V across 100 ohm delivers
    assert abs(model.gain_curve_db(np.array([math.sqrt(0.5) + 0j]))[0]) < 1e-12
    assert close(model.gain_curve_db(np.array([5.0j]))[0], 10.0 * math.log10(50.0), 1e-12)
    with pytest.raises(ValueError):
        model.gain_curve_db(np.array([1.0, np.nan]))


def test_peak_gain_error_is_a_magnitude_in_both_orders():
    transistors = np.array([10.0, 18.0, 12.0])
    assert close(model.peak_gain_error_db(np.array([9.0, 17.4, 11.0]), transistors), 0.6, 1e-12)
    assert close(model.peak_gain_error_db(np.array([11.0, 18.6, 13.0]), transistors), 0.6, 1e-12)
    with pytest.raises(ValueError):
        model.peak_gain_error_db(np.array([]), transistors)


def test_available_emf_of_known_powers():
    assert close(model.available_emf(-10.0), 0.2, 1e-12)
    assert close(model.available_emf(-35.0), 11.247e-3, 1e-4)
