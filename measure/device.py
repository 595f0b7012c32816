import numpy as np

from . import _checks


def window_peak(time, signal, t_start, t_stop):
    """Highest value of the signal between t_start and t_stop."""
    time, signal = _checks.matching_pair(time, "time", signal, "signal")
    low, high = _checks.interval((t_start, t_stop), "window")
    _checks.require_cover(time, low, high, "time grid", "window")
    inside = (time >= low) & (time <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    return float(np.max(signal[inside]))


def reversal_voltage(vce, base, vce_bias):
    """First VCE above vce_bias at which the base current falls through zero."""
    vce, base = _checks.matching_pair(vce, "vce", base, "base current")
    vce_bias = _checks.finite_scalar(vce_bias, "vce_bias")
    _checks.require_cover(vce, vce_bias, vce_bias, "vce sweep", "bias point")
    above = vce >= vce_bias
    points, values = vce[above], base[above]
    if values[0] <= 0.0:
        raise ValueError("the base current is already reversed at the bias point")
    negative = np.flatnonzero(values <= 0.0)
    if negative.size == 0:
        raise ValueError(f"the base current does not reverse below {vce[-1]:.6g} V")
    index = int(negative[0])
    a, b = values[index - 1], values[index]
    return float(points[index - 1] + (points[index] - points[index - 1]) * a / (a - b))
