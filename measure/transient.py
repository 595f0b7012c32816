import numpy as np

from . import _checks

MIN_POINTS_PER_PERIOD = 16


def _window(time, signal, freq, t_stop, periods):
    time, signal = _checks.matching_pair(time, "time", signal, "signal")
    freq = _checks.positive_scalar(freq, "freq")
    t_stop = _checks.finite_scalar(t_stop, "t_stop")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    periods = int(periods)

    t_start = t_stop - periods / freq
    slack = 1e-9 * (time[-1] - time[0])
    if t_start < time[0] - slack:
        raise ValueError(
            f"the window of {periods} periods starts at {t_start:.6g} s, "
            f"before the first sample at {time[0]:.6g} s"
        )
    if t_stop > time[-1] + slack:
        raise ValueError(f"t_stop {t_stop:.6g} s is after the last sample at {time[-1]:.6g} s")

    inside = (time > t_start) & (time < t_stop)
    density = (np.count_nonzero(inside) + 1) / periods
    if density < MIN_POINTS_PER_PERIOD:
        raise ValueError(
            f"time grid too coarse: {density:.1f} points a period in the window, "
            f"at least {MIN_POINTS_PER_PERIOD} needed"
        )

    points = np.concatenate(([t_start], time[inside], [t_stop]))
    return points, np.interp(points, time, signal), t_start


def _segment_integrals(points, values, omega):
    """Exact integrals of x(t) exp(-j omega t) over each linear segment."""
    step = np.diff(points)
    middle = 0.5 * (points[1:] + points[:-1])
    mean = 0.5 * (values[1:] + values[:-1])
    slope = np.diff(values) / step
    half = 0.5 * step
    theta = omega * half

    # Integral of u exp(-j omega u) over (-h/2, h/2) is -2j omega (h/2)^3 g(theta),
    # g = (sin theta - theta cos theta) / theta^3. The direct form of g cancels
    # badly for small theta, so a series is used there.
    small = np.abs(theta) < 1e-2
    g = np.empty_like(theta)
    ts = theta[small]
    g[small] = 1.0 / 3.0 - ts**2 / 30.0 + ts**4 / 840.0
    tl = theta[~small]
    g[~small] = (np.sin(tl) - tl * np.cos(tl)) / tl**3

    even = mean * step * np.sinc(theta / np.pi)
    odd = -2j * slope * omega * half**3 * g
    return np.exp(-1j * omega * middle) * (even + odd)


def tone_phasor(time, signal, freq, t_stop, periods):
    """Complex amplitude A with signal ~ Re(A exp(j 2 pi freq t)), t absolute.

    The signal is taken as piecewise linear between samples and integrated
    exactly over `periods` whole periods ending at t_stop.
    """
    points, values, t_start = _window(time, signal, freq, t_stop, periods)
    omega = 2.0 * np.pi * float(freq)
    total = np.sum(_segment_integrals(points, values, omega))
    return complex(2.0 * total / (t_stop - t_start))


def period_mean(time, signal, freq, t_stop, periods):
    """Mean of the signal over `periods` whole periods ending at t_stop."""
    points, values, t_start = _window(time, signal, freq, t_stop, periods)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (t_stop - t_start))


def transducer_gain_db(vout_amplitude, emf_amplitude, source_ohms=50.0, load_ohms=100.0):
    """Power into the load over the power available from the source, in dB."""
    vout = _amplitude(vout_amplitude, "vout_amplitude")
    emf = _amplitude(emf_amplitude, "emf_amplitude")
    source_ohms = _checks.positive_scalar(source_ohms, "source_ohms")
    load_ohms = _checks.positive_scalar(load_ohms, "load_ohms")
    delivered = vout**2 / (2.0 * load_ohms)
    available = emf**2 / (8.0 * source_ohms)
    return float(10.0 * np.log10(delivered / available))


def _amplitude(value, name):
    if isinstance(value, (complex, np.complexfloating)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
        magnitude = abs(value)
        if magnitude == 0.0:
            raise ValueError(f"{name} is zero")
        return float(magnitude)
    return _checks.positive_scalar(value, name)


def ringing(time, signal, t_start, t_stop):
    """Peak-to-peak of the signal in the window about a straight-line fit."""
    time, signal = _checks.matching_pair(time, "time", signal, "signal")
    t_start = _checks.finite_scalar(t_start, "t_start")
    t_stop = _checks.finite_scalar(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start!r} must be before t_stop {t_stop!r}")
    slack = 1e-9 * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the samples "
            f"{time[0]:.6g} to {time[-1]:.6g} s"
        )

    inside = (time > t_start) & (time < t_stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError("fewer than 8 samples inside the ringing window")
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, signal)

    # Weight each sample by the time it stands for, so a dense stretch of the
    # uneven grid does not pull the line.
    weights = np.empty_like(points)
    weights[1:-1] = 0.5 * (points[2:] - points[:-2])
    weights[0] = 0.5 * (points[1] - points[0])
    weights[-1] = 0.5 * (points[-1] - points[-2])
    centre = points - 0.5 * (t_start + t_stop)
    design = np.column_stack((np.ones_like(centre), centre))
    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(design * root[:, None], values * root, rcond=None)
    residual = values - design @ coefficients
    return float(np.ptp(residual))
