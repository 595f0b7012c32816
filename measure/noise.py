import numpy as np
from scipy import constants

from . import _checks


def noise_figure_db(inoise_spectrum, source_ohms=50.0, temp_k=290.0):
    """Noise figure from ngspice input-referred noise (V/sqrt(Hz) at the source EMF).

    Only valid when the source resistor sits at temp_k and the load is noiseless.
    """
    density = _checks.finite_array(inoise_spectrum, "inoise_spectrum")
    if np.any(density <= 0.0):
        raise ValueError("inoise_spectrum must be positive everywhere")
    source_ohms = _checks.positive_scalar(source_ohms, "source_ohms")
    temp_k = _checks.positive_scalar(temp_k, "temp_k")

    factor = density**2 / (4.0 * constants.k * temp_k * source_ohms)

    # A factor below one means the deck's source is not at temp_k or the
    # resistance differs, so the figure would be meaningless.
    if np.any(factor < 1.0 - 1e-6):
        low = float(np.min(factor))
        raise ValueError(
            f"input noise is below the thermal noise of {source_ohms:g} ohm at "
            f"{temp_k:g} K (ratio {low:.6g}); check the source resistance and temperature"
        )
    return 10.0 * np.log10(factor)


def worst_in_band(freq, nf_db, band):
    """Highest noise figure in the band and the frequency where it occurs."""
    freq, nf_db = _checks.matching_pair(freq, "frequency", nf_db, "nf_db")
    low, high = _checks.interval(band, "band")
    _checks.require_cover(freq, low, high, "frequency grid", "band")
    points, values = _checks.restrict(freq, nf_db, low, high)
    index = int(np.argmax(values))
    return float(values[index]), float(points[index])
