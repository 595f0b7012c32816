import re
from typing import NamedTuple

import numpy as np
from scipy import constants, optimize

from . import _checks
from .spicedata import read_wrdata
from .testmode import READING_WINDOW, current_ratio, detector_k, operating_reading, tone_on_reading
from .transient import tone_phasor

PAD_FARADS = 30e-15
SOURCE_OHMS = 50.0
# Each output side: 50 ohm with 20 fF, so the differential load is twice this.
SIDE_OHMS = 50.0
SIDE_FARADS = 20e-15
TURNS = 2.0
# A block whose fitted curve misses its run by more than this is not described by
# the model's equations, and the bench stops rather than carry a wrong parameter on.
WORST_FIT_DB = 1.5
FIT_BAND = (52e9, 69e9)
TONE_HZ = 60.5e9
AMPLIFIER_TONE_EMF = 0.2  # -10 dBm available
# A limit fitted to less compression than this would rest on the solver's noise.
LEAST_COMPRESSION_DB = 0.1
DETECTOR_HZ = 60.5e9
DETECTOR_STOP = 10e-9
# Each side of the detector load is this rppd (w = 0.5 um, l = 23 um), so the
# fitted current gives the readings that the tester sees.
DETECTOR_OHMS = 12e3
DETECTOR_FARADS = 40e-15


class InputNetwork(NamedTuple):
    cpad: float  # the pad with the core's own capacitance at rfin
    r: float
    l: float
    c: float


class StageOneLoad(NamedTuple):
    g: float
    l: float
    c: float
    rx: float  # stage-two input, in series with cx
    cx: float


class BalunLoad(NamedTuple):
    g: float
    l: float
    c: float
    rs: float  # whole secondary, split half a side in the model
    ls: float
    turns: float = TURNS  # effective, since the drawn windings couple at k well below 1


# CURVES OF THE MODEL'S EQUATIONS

def omega(freq):
    return 2.0 * np.pi * np.asarray(freq, dtype=float)


def series_rlc_impedance(freq, part):
    w = omega(freq)
    return part.r + 1j * w * part.l + 1.0 / (1j * w * part.c)


def input_impedance(freq, part):
    return 1.0 / (1j * omega(freq) * part.cpad + 1.0 / series_rlc_impedance(freq, part))


def source_thevenin(freq, part):
    """Impedance of the 50 ohm source with the pad, and its EMF ratio."""
    w = omega(freq)
    impedance = 1.0 / (1.0 / SOURCE_OHMS + 1j * w * part.cpad)
    return impedance, impedance / SOURCE_OHMS


def base_voltage(freq, part):
    """Voltage across cin for a unit source EMF."""
    impedance, ratio = source_thevenin(freq, part)
    w = omega(freq)
    return ratio / (impedance + series_rlc_impedance(freq, part)) / (1j * w * part.c)


def stage_one_impedance(freq, part):
    w = omega(freq)
    branch = part.rx + 1.0 / (1j * w * part.cx)
    return 1.0 / (part.g + 1j * w * part.c + 1.0 / (1j * w * part.l) + 1.0 / branch)


def side_impedance(freq):
    return 1.0 / (1.0 / SIDE_OHMS + 1j * omega(freq) * SIDE_FARADS)


def balun_curves(freq, part):
    """Primary impedance with the load reflected, and the output over the primary voltage."""
    w = omega(freq)
    load = 2.0 * side_impedance(freq)
    secondary = part.rs + 1j * w * part.ls
    reflected = part.turns**2 / (load + secondary)
    primary = 1.0 / (part.g + 1j * w * part.c + 1.0 / (1j * w * part.l) + reflected)
    return primary, part.turns * load / (load + secondary)


def balun_loss_transfer(freq, part):
    """Output over the EMF of the secondary's series loss."""
    w = omega(freq)
    load = 2.0 * side_impedance(freq)
    tank = 1.0 / (part.g + 1j * w * part.c + 1.0 / (1j * w * part.l))
    return load / (load + part.rs + 1j * w * part.ls + part.turns**2 * tank)


def stage_one_noise_shapes(freq, inp, load, gm1):
    """|transfer|^2 to c2 of the series, base and collector noise of stage one."""
    w = omega(freq)
    impedance, _ = source_thevenin(freq, inp)
    tank = stage_one_impedance(freq, load)
    series = gm1 * tank / ((impedance + series_rlc_impedance(freq, inp)) * 1j * w * inp.c)
    across = 1.0 / (1j * w * inp.c + 1.0 / (impedance + inp.r + 1j * w * inp.l))
    base = gm1 * tank * across
    return [np.abs(series)**2, np.abs(base)**2, np.abs(tank)**2]


# FITS

def _band(freq, values, band, name, zero_ok=False):
    freq, values = _checks.matching_pair(freq, "frequency", values, name, complex_ok=True)
    low, high = _checks.interval(band, "band")
    _checks.require_cover(freq, low, high, "frequency grid", "band")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"the band {low:.6g} to {high:.6g} Hz holds fewer than 8 points of {name}")
    if not zero_ok and np.any(values[inside] == 0):
        raise ValueError(f"{name} is zero inside the band")
    return freq[inside], values[inside]


def _log_misfit(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def _worst_db(model, measured):
    return float(np.max(np.abs(20.0 * np.log10(np.abs(model / measured)))))


def _check_fit(model, measured, name):
    worst = _worst_db(model, measured)
    if not np.isfinite(worst) or worst > WORST_FIT_DB:
        raise ValueError(f"the {name} fit misses its run by {worst:.3g} dB, more than {WORST_FIT_DB} dB")
    return worst


def _linear_tank(freq, admittance):
    """Parallel G, C and L from an admittance, by linear least squares on a normalised grid."""
    w = omega(freq)
    centre = np.sqrt(w[0] * w[-1])
    matrix = np.column_stack([w / centre, -centre / w])
    (c_scaled, inverse_l_scaled), *_ = np.linalg.lstsq(matrix, admittance.imag, rcond=None)
    c, inverse_l = c_scaled / centre, inverse_l_scaled * centre
    if c <= 0 or inverse_l <= 0:
        raise ValueError("the run does not look like a resonant tank in the band")
    return max(float(np.mean(admittance.real)), 1e-6), 1.0 / inverse_l, c


def _refine(curve, start, measured, lower):
    """Least squares on the logarithm of each parameter, which keeps them positive."""
    start = np.maximum(np.asarray(start, dtype=float), np.asarray(lower) * 1.01)
    solution = optimize.least_squares(
        lambda x: _log_misfit(curve(np.exp(x)), measured), np.log(start),
        bounds=(np.log(lower), np.inf), x_scale=1.0, max_nfev=2000)
    if not solution.success:
        raise ValueError(f"the fit did not converge: {solution.message}")
    return np.exp(solution.x)


def fit_input(freq, zin, band):
    """Shunt capacitance and series RLC from the impedance seen at rfin, pad included."""
    freq, zin = _band(freq, zin, band, "input impedance")
    w = omega(freq)
    core = 1.0 / (1.0 / zin - 1j * w * PAD_FARADS)

    centre = np.sqrt(w[0] * w[-1])
    matrix = np.column_stack([w / centre, -centre / w])
    (l_scaled, inverse_c_scaled), *_ = np.linalg.lstsq(matrix, core.imag, rcond=None)
    start = [PAD_FARADS, max(float(np.mean(core.real)), 1.0), max(l_scaled / centre, 1e-12),
             1.0 / max(inverse_c_scaled * centre, 1e6)]

    values = _refine(lambda p: input_impedance(freq, InputNetwork(*p)), start, zin, [1e-16, 1e-3, 1e-13, 1e-16])
    part = InputNetwork(*map(float, values))
    return part, _check_fit(input_impedance(freq, part), zin, "input")


def fit_stage_one_load(freq, impedance, band):
    """Parallel RLC with the series RC of stage two's input, from the impedance at c2."""
    freq, impedance = _band(freq, impedance, band, "stage-one load")
    g, l, c = _linear_tank(freq, 1.0 / impedance)
    w_centre = np.sqrt(omega(freq)[0] * omega(freq)[-1])
    # Most of the capacitance is stage two's input, whose series loss sets the Q.
    start = [g, l, 0.2 * c, 0.2 / (w_centre * 0.8 * c), 0.8 * c]
    values = _refine(lambda p: stage_one_impedance(freq, StageOneLoad(*p)), start, impedance,
                     [1e-7, 1e-13, 1e-17, 1e-2, 1e-16])
    part = StageOneLoad(*map(float, values))
    return part, _check_fit(stage_one_impedance(freq, part), impedance, "stage-one load")


def fit_balun(freq, primary, transfer, band):
    """Primary tank, secondary loss and leakage from the impedance at c3 and the output over c3."""
    band_freq, primary = _band(freq, primary, band, "primary impedance")
    _, transfer = _band(freq, transfer, band, "balun transfer")

    # Start with the secondary that the transfer gives at the band centre, then the tank
    # that is left once its reflection is taken off.
    middle = len(band_freq) // 2
    load = 2.0 * side_impedance(band_freq[middle])
    secondary = load * (TURNS / transfer[middle] - 1.0)
    rs = max(float(secondary.real), 1.0)
    ls = max(float(secondary.imag) / omega(band_freq[middle]), 1e-12)
    reflected = TURNS**2 / (2.0 * side_impedance(band_freq) + rs + 1j * omega(band_freq) * ls)
    g, l, c = _linear_tank(band_freq, 1.0 / primary - reflected)

    def curves(values):
        return np.concatenate(balun_curves(band_freq, BalunLoad(*values)))

    measured = np.concatenate([primary, transfer])
    values = _refine(curves, [g, l, c, rs, ls, TURNS], measured, [1e-7, 1e-13, 1e-16, 1e-2, 1e-14, 0.5])
    part = BalunLoad(*map(float, values))
    model_primary, model_transfer = balun_curves(band_freq, part)
    worst = max(_check_fit(model_primary, primary, "balun primary"),
                _check_fit(model_transfer, transfer, "balun transfer"))
    return part, worst


def fit_scale(freq, measured, unit, band):
    """A real gain that brings the unit curve onto the measured one, as a mean in dB over the band."""
    _, measured = _band(freq, measured, band, "measured response")
    _, unit = _band(freq, unit, band, "model response")
    scale = float(np.exp(np.mean(np.log(np.abs(measured)) - np.log(np.abs(unit)))))
    if not np.isfinite(scale) or scale <= 0:
        raise ValueError("the gain fit gave no finite positive scale")
    worst = _check_fit(scale * np.abs(unit), np.abs(measured), "gain")
    return scale, worst


def fit_noise(freq, measured_psd, shapes, fixed_psd, band):
    """Non-negative white source powers whose transfers add up to the measured noise.

    shapes holds |transfer|^2 of each source, fixed_psd what the model's own losses give.
    Each frequency is weighted by its measured power, so the fit is relative.
    """
    _, measured = _band(freq, measured_psd, band, "measured noise")
    if np.iscomplexobj(measured) or np.any(measured <= 0):
        raise ValueError("measured noise must be a positive real power density")
    _, fixed = _band(freq, np.asarray(fixed_psd, dtype=float), band, "fixed noise", zero_ok=True)
    columns = []
    for index, shape in enumerate(shapes):
        _, column = _band(freq, np.asarray(shape, dtype=float), band, f"noise transfer {index}")
        columns.append(column)
    matrix = np.column_stack(columns) / measured[:, None]
    target = (measured - fixed) / measured
    powers, _ = optimize.nnls(matrix, target)
    model = matrix @ powers * measured + fixed
    worst = _check_fit(np.sqrt(model), np.sqrt(measured), "noise")
    return [float(power) for power in powers], worst


def tanh_gain_ratio(x):
    """Fundamental of tanh(x sin t) over that of x sin t."""
    x = _checks.positive_scalar(x, "x")
    angle = (np.arange(4096) + 0.5) * 2.0 * np.pi / 4096
    return float(2.0 * np.mean(np.tanh(x * np.sin(angle)) * np.sin(angle)) / x)


def compression_limit(gm, amplitude, ratio):
    """Limit imax of imax*tanh(gm*v/imax) that gives this fundamental gain ratio at this drive."""
    gm = _checks.positive_scalar(gm, "gm")
    amplitude = _checks.positive_scalar(amplitude, "amplitude")
    ratio = _checks.positive_scalar(ratio, "ratio")
    if 20.0 * np.log10(ratio) > -LEAST_COMPRESSION_DB:
        raise ValueError(f"the drive compresses the stage by {-20.0 * np.log10(ratio):.3g} dB, "
                         f"less than the {LEAST_COMPRESSION_DB} dB that a limit can be fitted to")
    x = optimize.brentq(lambda value: tanh_gain_ratio(value) - ratio, 1e-3, 1e4, xtol=1e-12)
    return gm * amplitude / x


def compression_point(levels_dbm, gains_db):
    """Available input power where the gain has fallen 1 dB below that at the lowest level."""
    levels = _checks.increasing_axis(levels_dbm, "levels_dbm")
    _, gains = _checks.matching_pair(levels, "levels_dbm", gains_db, "gains_db")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ValueError(f"the gain never falls 1 dB up to {levels[-1]:g} dBm")
    index = int(beyond[0])
    if np.any(drop[1:index] < -1.0):
        raise ValueError("the gain rises by more than 1 dB before it compresses")
    low, high = drop[index - 1], drop[index]
    return float(levels[index - 1] + (1.0 - low) / (high - low) * (levels[index] - levels[index - 1]))


def available_emf(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    dbm = _checks.finite_scalar(dbm, "dbm")
    return float(np.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0)))


def gain_curve_db(output):
    """Gain into the 100 ohm differential load for a unit source EMF, from the differential output."""
    output = _checks.finite_array(output, "output", complex_ok=True)
    if np.any(output == 0):
        raise ValueError("the output is zero at some frequency")
    return 10.0 * np.log10(2.0 * np.abs(output) ** 2)


def peak_gain_error_db(model_db, transistor_db):
    """Magnitude of the model's peak gain less the transistors' peak gain."""
    model_db = _checks.finite_array(model_db, "model_db")
    transistor_db = _checks.finite_array(transistor_db, "transistor_db")
    return float(abs(model_db.max() - transistor_db.max()))


def thermal_psd(ohms, temp_c):
    return 4.0 * constants.k * (temp_c + constants.zero_Celsius) * ohms


# BLOCK RUNS

def printed(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the block log shows {name} {len(found)} times, not once")
    return float(found[0])


def extract(run, amplifier_log, temp_c):
    """Model card, worst fit errors and the two load curves from one corner's block runs."""
    amplifier = read_wrdata(run / "amplifier_ac.txt")
    freq = amplifier["frequency"]

    # INPUT NETWORK
    current = (1.0 - amplifier["v(rfin)"]) / SOURCE_OHMS
    inp, worst_input = fit_input(freq, amplifier["v(rfin)"] / current, FIT_BAND)

    # STAGE ONE LOADED BY STAGE TWO
    load_data = read_wrdata(run / "amplifier_load.txt")
    load, worst_load = fit_stage_one_load(load_data["frequency"], load_data["v(c2)"], FIT_BAND)
    unit = base_voltage(freq, inp) * stage_one_impedance(freq, load)
    gm1, worst_gm1 = fit_scale(freq, amplifier["v(c2)"], unit, FIT_BAND)

    # STAGE TWO WITH ITS BALUN AND LOAD
    stage = read_wrdata(run / "stage2_ac.txt")
    stage_load = read_wrdata(run / "stage2_load.txt")
    primary_voltage = stage["v(c3)"] - stage["v(vdd3)"]
    output = stage["v(outp)"] - stage["v(outn)"]
    balun, worst_balun = fit_balun(
        stage["frequency"], stage_load["v(c3)"] - stage_load["v(vdd3)"], output / primary_voltage, FIT_BAND)
    primary, transfer = balun_curves(freq, balun)
    gm2, worst_gm2 = fit_scale(freq, output / stage["v(c2)"], primary * transfer, FIT_BAND)

    # NOISE
    # Stage two's series noise comes from its own block. Stage one's sources are then
    # fitted to the whole amplifier's output noise, because noise that stage two puts
    # back into c2 is correlated with its own output noise and would count twice if
    # stage one were read at c2.
    noise_out = read_wrdata(run / "stage2_noise.txt")
    noise_freq = noise_out["frequency"]
    primary_n, transfer_n = balun_curves(noise_freq, balun)
    stage_two_gain = np.abs(gm2 * primary_n * transfer_n)**2
    loss = thermal_psd(balun.rs, temp_c) * np.abs(balun_loss_transfer(noise_freq, balun))**2
    (en2,), worst_noise2 = fit_noise(noise_freq, noise_out["onoise_spectrum"]**2, [stage_two_gain], loss, FIT_BAND)
    whole = read_wrdata(run / "amplifier_noise_out.txt")
    if not np.allclose(whole["frequency"], noise_freq):
        raise ValueError("the two noise runs have different frequency grids")
    shapes = [shape * stage_two_gain for shape in stage_one_noise_shapes(noise_freq, inp, load, gm1)]
    stage_one_noise, worst_noise1 = fit_noise(
        noise_freq, whole["onoise_spectrum"]**2, shapes, loss + en2 * stage_two_gain, FIT_BAND)

    # DETECTOR
    data = read_wrdata(run / "detector_tone.txt")
    off = operating_reading(data)
    on, _ = tone_on_reading(data, DETECTOR_HZ, DETECTOR_STOP, off)
    periods = round(READING_WINDOW * DETECTOR_HZ)
    amplitude = 0.5 * sum(abs(tone_phasor(data["time"], data[side], DETECTOR_HZ, DETECTOR_STOP, periods))
                          for side in ("v(outp)", "v(outn)"))
    kdet = detector_k(current_ratio(off, on), temp_c, amplitude)
    replica_drop = off.te - off.detref
    if replica_drop <= 0:
        raise ValueError("the replica load shows no drop with te high")

    # COMPRESSION LIMITS
    # Each stage is driven hard in its block and its limit set so that the tanh gives
    # the compression seen there. Stage one is read at c2, stage two at the output.
    index = int(np.argmin(np.abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1e3:
        raise ValueError(f"the AC runs have no point at {TONE_HZ / 1e9:g} GHz")
    tone = read_wrdata(run / "amplifier_tone.txt")
    stop, periods = tone["time"][-1], round(READING_WINDOW * TONE_HZ / 2)
    at_c2 = abs(tone_phasor(tone["time"], tone["v(c2)"], TONE_HZ, stop, periods))
    ratio = at_c2 / (abs(amplifier["v(c2)"][index]) * AMPLIFIER_TONE_EMF)
    imax1 = compression_limit(gm1, abs(base_voltage(freq[index], inp)) * AMPLIFIER_TONE_EMF, ratio)
    tone = read_wrdata(run / "stage2_tone.txt")
    stop = tone["time"][-1]
    drive = abs(tone_phasor(tone["time"], tone["v(c2)"], TONE_HZ, stop, periods))
    out = abs(tone_phasor(tone["time"], tone["v(outp)"] - tone["v(outn)"], TONE_HZ, stop, periods))
    imax2 = compression_limit(gm2, drive, out / (abs(output[index] / stage["v(c2)"][index]) * drive))

    # BIAS
    bias1 = printed(amplifier_log, "stage1_current")
    bias2 = printed(amplifier_log, "stage2_current")
    if bias1 <= 0 or bias2 <= 0:
        raise ValueError("a stage draws no current")

    card = {
        "cpad": inp.cpad, "rin": inp.r, "lin": inp.l, "cin": inp.c,
        "gm1": gm1, "imax1": imax1, "g1": load.g, "l1": load.l, "c1": load.c, "rx2": load.rx, "cx2": load.cx,
        "gm2": gm2, "imax2": imax2, "g2": balun.g, "l2": balun.l, "c2": balun.c, "rs": balun.rs, "ls": balun.ls,
        "turns": balun.turns,
        "en1": stage_one_noise[0], "ib1": stage_one_noise[1], "ic1": stage_one_noise[2], "en2": en2,
        "kdet": kdet, "idet0": replica_drop / DETECTOR_OHMS, "te0": off.te,
        "rdet": DETECTOR_OHMS, "cdet": DETECTOR_FARADS,
    }
    fits = {"input": worst_input, "stage1_load": worst_load, "gm1": worst_gm1, "balun": worst_balun,
            "gm2": worst_gm2, "noise1": worst_noise1, "noise2": worst_noise2}
    curves = {"stage1_load": stage_one_impedance(freq, load), "balun_load": primary, "freq": freq,
              "bias1": bias1, "bias2": bias2}
    return card, fits, curves
