import math

import numpy as np


def finite_scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number!r}")
    return number


def positive_scalar(value, name):
    number = finite_scalar(value, name)
    if number <= 0.0:
        raise ValueError(f"{name} must be positive, got {number!r}")
    return number


def finite_array(values, name, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name} is not an array: {error}") from None
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be numeric, got dtype {array.dtype}")
    if np.iscomplexobj(array):
        if not complex_ok:
            raise ValueError(f"{name} must be real")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def increasing_axis(values, name):
    axis = finite_array(values, name)
    if axis.size < 2:
        raise ValueError(f"{name} needs at least two points, got {axis.size}")
    if np.any(np.diff(axis) <= 0.0):
        raise ValueError(f"{name} is not strictly increasing")
    return axis


def matching_pair(axis_values, axis_name, values, name, complex_ok=False):
    axis = increasing_axis(axis_values, axis_name)
    data = finite_array(values, name, complex_ok=complex_ok)
    if data.size != axis.size:
        raise ValueError(f"{name} has {data.size} points but {axis_name} has {axis.size}")
    return axis, data


def interval(bounds, name):
    try:
        low, high = bounds
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (low, high) pair, got {bounds!r}") from None
    low = finite_scalar(low, f"{name} low end")
    high = finite_scalar(high, f"{name} high end")
    if not low < high:
        raise ValueError(f"{name} must have low < high, got {bounds!r}")
    return low, high


def require_cover(axis, low, high, axis_name, what, rtol=1e-9):
    # Allow print rounding at the ends: ngspice writes 9 significant digits.
    slack = rtol * max(abs(low), abs(high))
    if axis[0] > low + slack or axis[-1] < high - slack:
        raise ValueError(
            f"{axis_name} runs from {axis[0]:.6g} to {axis[-1]:.6g} "
            f"and does not cover the {what} {low:.6g} to {high:.6g}"
        )


def restrict(axis, values, low, high):
    """Samples inside [low, high] with the two ends interpolated linearly."""
    inside = (axis > low) & (axis < high)
    points = np.concatenate(([low], axis[inside], [high]))
    if np.iscomplexobj(values):
        real = np.interp(points, axis, values.real)
        imag = np.interp(points, axis, values.imag)
        return points, real + 1j * imag
    return points, np.interp(points, axis, values)


def parse_finite(text, where):
    """A finite float from text, or a ValueError that says where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where} has a non-numeric value {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} has a non-finite value {text!r}")
    return value
