import numpy as np
import pytest
import skrf

from measure.sparams import figures, mixed_mode_two_port, three_port_from_voltages, worst

Z0 = 50.0
ROOT2 = np.sqrt(2.0)


# RESISTIVE CIRCUITS BY NODAL ANALYSIS

def node_voltages(resistors, emfs, nodes):
    """Ports 0 to 2 are nodes 0 to 2, each with a 50 ohm source of the given EMF."""
    conductance = np.zeros((nodes, nodes))
    for first, second, ohms in resistors:
        for node in (first, second):
            if node >= 0:
                conductance[node, node] += 1.0 / ohms
        if first >= 0 and second >= 0:
            conductance[first, second] -= 1.0 / ohms
            conductance[second, first] -= 1.0 / ohms
    current = np.zeros(nodes)
    for port in range(3):
        conductance[port, port] += 1.0 / Z0
        current[port] = emfs[port] / Z0
    voltages = np.linalg.solve(conductance, current)
    port_voltages = voltages[:3]
    port_currents = (np.asarray(emfs) - port_voltages) / Z0
    return port_voltages, port_currents


def waves(voltage, current, ohms):
    root = 2.0 * np.sqrt(ohms)
    return (voltage + ohms * current) / root, (voltage - ohms * current) / root


def mode_waves(v, i):
    single = waves(v[0], i[0], Z0)
    differential = waves(v[1] - v[2], (i[1] - i[2]) / 2.0, 2.0 * Z0)
    common = waves((v[1] + v[2]) / 2.0, i[1] + i[2], Z0 / 2.0)
    return single, differential, common


def reference_mixed_mode(resistors, nodes):
    """Mixed-mode S from mode voltages and currents, without the S-matrix route."""
    v, i = node_voltages(resistors, [1.0, 0.0, 0.0], nodes)
    (a1, b1), (ad, bd), (ac, _) = mode_waves(v, i)
    assert abs(ad) < 1e-15 and abs(ac) < 1e-15
    s11, sd1 = b1 / a1, bd / a1

    v, i = node_voltages(resistors, [0.0, 1.0, -1.0], nodes)
    (a1, b1), (ad, bd), (ac, _) = mode_waves(v, i)
    assert abs(a1) < 1e-15 and abs(ac) < 1e-15
    s1d, sdd = b1 / ad, bd / ad
    return np.array([[s11, s1d], [sd1, sdd]])


def deck_voltages(resistors, nodes, freq, emf=1.0):
    volts = []
    for driven in range(3):
        emfs = [0.0, 0.0, 0.0]
        emfs[driven] = emf
        v, _ = node_voltages(resistors, emfs, nodes)
        volts.append([np.full(freq.size, v[port], dtype=complex) for port in range(3)])
    return volts


def rollett_by_hand(s):
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    return k, abs(delta)


FREQ = np.array([1e9, 30e9, 57e9, 60.5e9, 64e9, 100e9])

# rfin 0, outp 1, outn 2, inner node 3
LADDER = [(0, 1, 30.0), (1, 2, 75.0), (2, -1, 20.0), (0, -1, 200.0), (0, 3, 10.0), (3, 2, 40.0)]


def test_series_resistor_hand_numbers():
    # 100 ohm from rfin to outp, outn left open: S11 = 1/2, Sd1 = sqrt2/4, Sdd = 3/4.
    volts = deck_voltages([(0, 1, 100.0)], 3, FREQ)
    two_port = mixed_mode_two_port(three_port_from_voltages(FREQ, volts))
    s = two_port.s[0]
    np.testing.assert_allclose(s, [[0.5, ROOT2 / 4], [ROOT2 / 4, 0.75]], atol=1e-12)
    np.testing.assert_allclose(two_port.z0[0], [50.0, 100.0])

    result = figures(two_port)
    assert result["gain_min_db"] == pytest.approx(-9.030900, abs=1e-6)
    assert result["ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(-6.020600, abs=1e-6)
    assert result["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert result["delta_max"] == pytest.approx(0.25, abs=1e-12)


def test_outp_is_the_positive_side():
    volts = deck_voltages([(0, 1, 100.0)], 3, FREQ)
    s = mixed_mode_two_port(three_port_from_voltages(FREQ, volts)).s[0]
    assert s[1, 0].real == pytest.approx(ROOT2 / 4, abs=1e-12)

    swapped = deck_voltages([(0, 2, 100.0)], 3, FREQ)
    s = mixed_mode_two_port(three_port_from_voltages(FREQ, swapped)).s[0]
    assert s[1, 0].real == pytest.approx(-ROOT2 / 4, abs=1e-12)


def test_resistive_ladder_against_mode_waves():
    expected = reference_mixed_mode(LADDER, 4)
    volts = deck_voltages(LADDER, 4, FREQ, emf=1.0)
    two_port = mixed_mode_two_port(three_port_from_voltages(FREQ, volts))
    for s in two_port.s:
        np.testing.assert_allclose(s, expected, rtol=1e-12, atol=1e-14)

    k, delta = rollett_by_hand(expected)
    gain_db = 20 * np.log10(abs(expected[1, 0]))
    result = figures(two_port)
    assert result["gain_min_db"] == pytest.approx(gain_db, abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(abs(expected[0, 0])), abs=1e-9)
    assert result["k_min"] == pytest.approx(k, rel=1e-9)
    assert result["delta_max"] == pytest.approx(delta, rel=1e-9)
    assert k > 1.0 and delta < 1.0


def test_transducer_gain_equals_power_in_differential_load():
    # Two 50 ohm loads to ground are the 100 ohm differential and 25 ohm
    # common terminations, so the differential power is |Vp - Vn|^2 / 200.
    v, _ = node_voltages(LADDER, [1.0, 0.0, 0.0], 4)
    delivered = abs(v[1] - v[2]) ** 2 / (2 * 2 * Z0)
    available = 1.0 / (8 * Z0)
    two_port = mixed_mode_two_port(three_port_from_voltages(FREQ, deck_voltages(LADDER, 4, FREQ)))
    assert figures(two_port)["gain_min_db"] == pytest.approx(10 * np.log10(delivered / available), abs=1e-9)


def test_voltage_index_order_and_emf():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(FREQ.size, 3, 3)) + 1j * rng.normal(size=(FREQ.size, 3, 3))
    emf = 2.0
    volts = [
        [emf / 2 * ((port == driven) + s[:, port, driven]) for port in range(3)]
        for driven in range(3)
    ]
    network = three_port_from_voltages(FREQ, volts, emf=emf)
    np.testing.assert_allclose(network.s, s, rtol=1e-12, atol=1e-14)
    np.testing.assert_allclose(network.z0, 50.0)
    np.testing.assert_allclose(network.f, FREQ)


def test_matches_skrf_se2gmm():
    network = three_port_from_voltages(FREQ, deck_voltages(LADDER, 4, FREQ))
    reference = network.copy()
    reference.renumber([1, 2, 0], [0, 1, 2])  # outp, outn, rfin
    reference.se2gmm(p=1)  # differential, common, rfin
    ours = mixed_mode_two_port(network)
    np.testing.assert_allclose(ours.s, reference.s[:, [2, 0]][:, :, [2, 0]], atol=1e-12)
    np.testing.assert_allclose(ours.z0, reference.z0[:, [2, 0]])


def mode_domain_network(freq, common=0.2):
    """Build the 3-port from a chosen mixed-mode two-port with an isolated common mode."""
    theta = 2 * np.pi * freq * 5e-12
    turn = np.exp(-1j * theta)
    gain_db = -6.0 + (freq - 57e9) / 7e9
    forward = 10 ** (gain_db / 20)
    modes = np.zeros((freq.size, 3, 3), dtype=complex)
    modes[:, 0, 0] = 0.1 * turn
    modes[:, 1, 1] = 0.3 * turn
    modes[:, 1, 0] = forward * turn
    modes[:, 0, 1] = 0.05 * turn
    modes[:, 2, 2] = common
    root = 1 / ROOT2
    transform = np.array([[1, 0, 0], [0, root, -root], [0, root, root]])
    single = transform.T @ modes @ transform
    volts = [
        [0.5 * ((port == driven) + single[:, port, driven]) for port in range(3)]
        for driven in range(3)
    ]
    return three_port_from_voltages(freq, volts), forward


def test_nonreciprocal_two_port_figures():
    freq = np.arange(1e9, 100.5e9, 0.5e9)
    network, forward = mode_domain_network(freq)
    result = figures(mixed_mode_two_port(network))

    top = forward[-1]
    bottom = forward[0]
    k_top = (1 - 0.01 - 0.09 + (0.03 - 0.05 * top) ** 2) / (2 * 0.05 * top)
    assert result["gain_min_db"] == pytest.approx(-6.0, abs=1e-9)
    assert result["ripple_db"] == pytest.approx(1.0, abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    assert result["k_min"] == pytest.approx(k_top, rel=1e-9)
    assert result["delta_max"] == pytest.approx(max(abs(0.03 - 0.05 * top), abs(0.03 - 0.05 * bottom)), rel=1e-9)


def test_band_edges_between_grid_points():
    freq = np.arange(1e9, 102e9, 2e9)  # 57 and 65 on the grid, 64 between
    network, _ = mode_domain_network(freq)
    result = figures(mixed_mode_two_port(network))
    assert result["gain_min_db"] == pytest.approx(-6.0, abs=1e-9)
    assert result["ripple_db"] == pytest.approx(1.0, abs=0.01)


def test_grid_must_cover_band_and_span():
    freq = np.arange(1e9, 80e9, 1e9)
    network, _ = mode_domain_network(freq)
    two_port = mixed_mode_two_port(network)
    with pytest.raises(ValueError, match="span"):
        figures(two_port)
    with pytest.raises(ValueError, match="band"):
        figures(two_port, band=(57e9, 90e9), span=(1e9, 60e9))
    figures(two_port, span=(1e9, 79e9))


def test_bad_inputs_raise():
    volts = deck_voltages([(0, 1, 100.0)], 3, FREQ)
    with pytest.raises(ValueError, match="three excitations"):
        three_port_from_voltages(FREQ, volts[:2])
    broken = [list(row) for row in volts]
    broken[1][2] = broken[1][2].copy()
    broken[1][2][3] = np.nan
    with pytest.raises(ValueError, match="port 3 .* excitation 2"):
        three_port_from_voltages(FREQ, broken)
    short = [list(row) for row in volts]
    short[0][0] = short[0][0][:-1]
    with pytest.raises(ValueError, match="points"):
        three_port_from_voltages(FREQ, short)
    with pytest.raises(ValueError, match="increasing"):
        three_port_from_voltages(FREQ[::-1], volts)
    with pytest.raises(ValueError, match="3-port"):
        mixed_mode_two_port(skrf.Network(f=FREQ, s=np.zeros((FREQ.size, 2, 2)), z0=50, f_unit="Hz"))
    with pytest.raises(ValueError, match="2-port"):
        figures(three_port_from_voltages(FREQ, volts))
    with pytest.raises(ValueError, match="S21 is zero"):
        figures(skrf.Network(f=FREQ, s=np.zeros((FREQ.size, 2, 2)), z0=[50, 100], f_unit="Hz"))


def test_unilateral_two_port_raises():
    s = np.zeros((FREQ.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 0] = 0.1
    with pytest.raises(ValueError, match="S12 S21 is zero"):
        figures(skrf.Network(f=FREQ, s=s, z0=[50, 100], f_unit="Hz"))


NORMAL = {"gain_min_db": 14.2, "ripple_db": 1.1, "s11_max_db": -9.0, "k_min": 3.5, "delta_max": 0.2}
TEST = {"gain_min_db": 13.0, "ripple_db": 2.0, "s11_max_db": -8.0, "k_min": 1.7, "delta_max": 0.45}


def test_worst_in_either_order():
    first = worst(NORMAL, TEST)
    second = worst(TEST, NORMAL)
    assert first["k_min"] == second["k_min"] == 1.7
    assert first["delta_max"] == second["delta_max"] == 0.45
    assert first["gain_min_db"] == 14.2 and first["ripple_db"] == 1.1 and first["s11_max_db"] == -9.0

    mixed = dict(TEST, k_min=5.0, delta_max=0.1)
    assert worst(NORMAL, mixed)["k_min"] == 3.5 and worst(mixed, NORMAL)["k_min"] == 3.5
    assert worst(NORMAL, mixed)["delta_max"] == 0.2 and worst(mixed, NORMAL)["delta_max"] == 0.2


def test_worst_rejects_missing_or_nonfinite():
    with pytest.raises(ValueError, match="lack k_min"):
        worst(NORMAL, {"delta_max": 0.3})
    with pytest.raises(ValueError, match="finite"):
        worst(NORMAL, dict(TEST, delta_max=float("nan")))
