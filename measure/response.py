import numpy as np

from . import _checks


def peak_frequency(freq, magnitude):
    """Frequency of the largest magnitude, which must lie inside the sweep."""
    freq, magnitude = _checks.matching_pair(freq, "frequency", magnitude, "magnitude")
    index = int(np.argmax(magnitude))
    if index in (0, freq.size - 1):
        raise ValueError(f"no peak inside {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return float(freq[index])


def db_at(freq, response, at):
    """20 log10 |response| at one frequency inside the sweep, linear between points."""
    freq, response = _checks.matching_pair(freq, "frequency", response, "response", complex_ok=True)
    _checks.require_cover(freq, at, at, "frequency grid", "point")
    magnitude = np.abs(response)
    if np.any(magnitude == 0.0):
        raise ValueError("the response is zero at some frequency")
    return float(np.interp(at, freq, 20.0 * np.log10(magnitude)))
