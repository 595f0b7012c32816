import numpy as np
import skrf

from . import _checks

Z0 = 50.0
PORTS = ("rfin", "outp", "outn")


def three_port_from_voltages(freq, volts, emf=1.0):
    """Single-ended 3-port from the port voltages of the three excitations.

    volts[j][i] is the complex voltage at port i while port j is driven by
    an EMF of `emf` volts behind 50 ohm, every port being loaded by 50 ohm.
    """
    freq = _checks.increasing_axis(freq, "frequency")
    if freq[0] <= 0.0:
        raise ValueError(f"frequency must be positive, got {freq[0]!r}")
    emf = _checks.finite_scalar(emf, "emf")
    if emf == 0.0:
        raise ValueError("emf must be nonzero")

    if volts is None or len(volts) != 3:
        raise ValueError("volts must hold three excitations of three port voltages")
    s = np.empty((freq.size, 3, 3), dtype=complex)
    for driven in range(3):
        if volts[driven] is None or len(volts[driven]) != 3:
            raise ValueError(f"excitation {driven + 1} must give three port voltages")
        for port in range(3):
            name = f"voltage at port {port + 1} ({PORTS[port]}) for excitation {driven + 1}"
            voltage = _checks.finite_array(volts[driven][port], name, complex_ok=True)
            if voltage.size != freq.size:
                raise ValueError(f"{name} has {voltage.size} points, frequency has {freq.size}")
            s[:, port, driven] = 2.0 * voltage / emf
        s[:, driven, driven] -= 1.0

    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0, name="lna")


def mixed_mode_two_port(network3):
    """Port 1 single-ended, port 2 the differential mode of ports 2 and 3.

    The common mode is terminated in its own reference impedance (half the
    single-ended one), so its row and column drop out.
    """
    s = _network_s(network3, 3)

    z0 = np.asarray(network3.z0)
    if np.any(np.abs(z0.imag) > 0.0):
        raise ValueError("reference impedances must be real")
    z0 = z0.real
    if np.any(z0 <= 0.0):
        raise ValueError("reference impedances must be positive")
    if not np.allclose(z0[:, 1], z0[:, 2], rtol=1e-12, atol=0.0):
        raise ValueError("ports 2 and 3 must share one reference impedance")

    # Power waves of equal real z0 map to modes by an orthogonal matrix:
    # d = (p - n)/sqrt2 on 2 z0, c = (p + n)/sqrt2 on z0/2.
    root = 1.0 / np.sqrt(2.0)
    transform = np.array([[1.0, 0.0, 0.0], [0.0, root, -root], [0.0, root, root]])
    modes = transform @ s @ transform.T

    return skrf.Network(
        frequency=network3.frequency,
        s=modes[:, :2, :2],
        z0=np.column_stack((z0[:, 0], 2.0 * z0[:, 1])),
        name=f"{network3.name or 'network'} mixed mode",
    )


def _db20(values, name):
    magnitude = np.abs(values)
    if np.any(magnitude == 0.0):
        raise ValueError(f"{name} is zero in the band, so its level in dB is undefined")
    return 20.0 * np.log10(magnitude)


def _network_s(network, nports):
    if not isinstance(network, skrf.Network):
        raise ValueError(f"expected a skrf.Network, got {type(network).__name__}")
    if network.nports != nports:
        raise ValueError(f"expected a {nports}-port, got {network.nports} ports")
    s = network.s
    if s.size == 0 or not np.all(np.isfinite(s)):
        raise ValueError(f"the {nports}-port holds no or non-finite S-parameters")
    return s


def _two_port_s(two_port):
    return _network_s(two_port, 2)


def figures(two_port, band=(57e9, 64e9), span=(1e9, 100e9)):
    s = _two_port_s(two_port)
    freq = _checks.increasing_axis(two_port.f, "frequency")
    band = _checks.interval(band, "band")
    span = _checks.interval(span, "span")
    _checks.require_cover(freq, *band, "frequency grid", "band")
    _checks.require_cover(freq, *span, "frequency grid", "span")

    # BAND
    _, s11 = _checks.restrict(freq, s[:, 0, 0], *band)
    _, s21 = _checks.restrict(freq, s[:, 1, 0], *band)
    gain_db = _db20(s21, "S21")
    s11_db = _db20(s11, "S11")

    # STABILITY OVER THE SPAN
    inside = (freq >= span[0] * (1 - 1e-9)) & (freq <= span[1] * (1 + 1e-9))
    if not np.any(inside):
        raise ValueError("no frequency point lies inside the span")
    k, delta = rollett(s[inside])

    result = {
        "gain_min_db": float(np.min(gain_db)),
        "ripple_db": float(np.max(gain_db) - np.min(gain_db)),
        "s11_max_db": float(np.max(s11_db)),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
    }
    for name, value in result.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite ({value!r})")
    return result


def rollett(s):
    """Rollett K and |Delta| for an array of 2x2 S matrices."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"expected an (n, 2, 2) array of S matrices, got shape {s.shape}")
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    coupling = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(coupling == 0.0):
        raise ValueError("S12 S21 is zero at some frequency, so K is undefined there")
    k = (1.0 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (
        2.0 * coupling
    )
    return k, np.abs(delta)


FIGURES = ("gain_min_db", "ripple_db", "s11_max_db", "k_min", "delta_max")


def worst(normal, test):
    """Figures of normal mode, with K and |Delta| the worse of the two modes."""
    for mode, values in (("normal", normal), ("test", test)):
        if not isinstance(values, dict):
            raise ValueError(f"{mode} mode figures must be a dict")
        needed = FIGURES if mode == "normal" else ("k_min", "delta_max")
        for name in needed:
            if name not in values:
                raise ValueError(f"{mode} mode figures lack {name}")
            _checks.finite_scalar(values[name], f"{mode} mode {name}")

    result = {name: float(normal[name]) for name in FIGURES}
    result["k_min"] = min(float(normal["k_min"]), float(test["k_min"]))
    result["delta_max"] = max(float(normal["delta_max"]), float(test["delta_max"]))
    return result
