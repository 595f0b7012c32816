import numpy as np
from scipy import constants

from . import _checks


def noise_figure_db(inoise_spectrum, source_ohms=50.0, temp_k=290.0):
    """Noise figure from the ngspice input-referred added noise (V/sqrt(Hz) at the source EMF).

    The deck's source resistor and load are noiseless, and the source's own noise
    at temp_k is added here, so the figure holds at any die temperature.
    """
    density = _checks.finite_array(inoise_spectrum, "inoise_spectrum")
    if np.any(density <= 0.0):
        raise ValueError("inoise_spectrum must be positive everywhere")
    source_ohms = _checks.positive_scalar(source_ohms, "source_ohms")
    temp_k = _checks.positive_scalar(temp_k, "temp_k")

    factor = 1.0 + density**2 / (4.0 * constants.k * temp_k * source_ohms)
    return 10.0 * np.log10(factor)


def worst_in_band(freq, nf_db, band):
    """Highest noise figure in the band and the frequency where it occurs."""
    freq, nf_db = _checks.matching_pair(freq, "frequency", nf_db, "nf_db")
    low, high = _checks.interval(band, "band")
    _checks.require_cover(freq, low, high, "frequency grid", "band")
    points, values = _checks.restrict(freq, nf_db, low, high)
    index = int(np.argmax(values))
    return float(values[index]), float(points[index])
