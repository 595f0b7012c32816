import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import balun  # noqa: E402
import em_balun  # noqa: E402

FREQUENCY = 60.5e9


def coupled(lp=30e-12, la=50e-12, lb=50e-12, kpa=0.7, kpb=0.7, khalf=0.4, q=(12.0, 10.0, 10.0),
            frequency=FREQUENCY):
    """Z of three coupled windings with series loss, each Q given at the frequency."""
    omega = 2 * math.pi * frequency
    own = np.array([lp, la, lb])
    k = np.array([[0, kpa, kpb], [kpa, 0, khalf], [kpb, khalf, 0]])
    inductances = k * np.sqrt(np.abs(np.outer(own, own))) + np.diag(own)
    return np.diag(omega * np.abs(own) / np.array(q)) + 1j * omega * inductances


def scattering(impedance, reference):
    identity = np.eye(len(impedance))
    return (impedance - reference * identity) @ np.linalg.inv(impedance + reference * identity)


# EXTRACTION

def test_impedance_from_scattering_of_a_known_network():
    assert em_balun.impedance_matrix([[0.0]], 10.0)[0, 0] == pytest.approx(10.0)
    assert em_balun.impedance_matrix([[1 / 3]], 10.0)[0, 0] == pytest.approx(20.0)
    assert em_balun.impedance_matrix([[-1 / 3]], 10.0)[0, 0] == pytest.approx(5.0)

    # a shunt 10 ohm resistor across a through line between two 10 ohm ports
    shunt = [[-1 / 3, 2 / 3], [2 / 3, -1 / 3]]
    assert em_balun.impedance_matrix(shunt, 10.0) == pytest.approx(np.full((2, 2), 10.0))

    known = coupled()
    assert em_balun.impedance_matrix(scattering(known, 10.0), 10.0) == pytest.approx(known)


def test_inductances_couplings_and_q_of_a_synthetic_matrix():
    row = em_balun.figures(coupled(kpa=0.72, kpb=-0.68, khalf=0.35, q=(14.0, 9.0, 8.0)), FREQUENCY)
    assert (row["lp"], row["la"], row["lb"]) == pytest.approx((30e-12, 50e-12, 50e-12))
    assert (row["kpa"], row["kpb"], row["khalf"]) == pytest.approx((0.72, -0.68, 0.35))
    assert (row["qp"], row["qa"], row["qb"]) == pytest.approx((14.0, 9.0, 8.0))
    assert row["reciprocity"] == pytest.approx(0.0, abs=1e-12)

    values = em_balun.model_values(row)
    assert values["balun_lhalf"] == pytest.approx(50e-12)
    assert values["balun_k"] == pytest.approx(0.70)
    assert values["balun_khalf"] == pytest.approx(0.35)


# CHECKS

ESTIMATE = np.array([[35e-12, 20e-12, 20e-12], [20e-12, 55e-12, 10e-12], [20e-12, 10e-12, 55e-12]])


def rows(**changes):
    return [em_balun.figures(coupled(**changes, frequency=frequency), frequency) for frequency in (20e9, FREQUENCY)]


def test_check_passes_a_plausible_solve():
    assert em_balun.check("fine", rows(), ESTIMATE) == []


@pytest.mark.parametrize("changes, fault", [
    ({"lp": -30e-12}, "not positive"),
    ({"la": 200e-12, "lb": 200e-12}, "far from the filament estimate"),
    ({"kpa": 1.2}, "is not below 1"),
    ({"kpb": -0.7}, "differ in sign"),
    ({"lb": 60e-12}, "the halves differ"),
    ({"lp": math.nan}, "not finite"),
])
def test_check_names_each_fault(changes, fault):
    faults = em_balun.check("fine", rows(**changes), ESTIMATE)
    assert faults and any(fault in text for text in faults), faults


def test_check_finds_a_solve_that_is_not_reciprocal():
    impedance = coupled()
    impedance[0, 1] *= 1.2
    faults = em_balun.check("fine", [em_balun.figures(impedance, FREQUENCY)], ESTIMATE)
    assert any("not symmetric" in text for text in faults)


# GEOMETRY

def test_windings_and_ports_of_the_drawn_balun():
    drawn = balun.draw()
    bodies = em_balun.windings(drawn)
    blocks = bodies["primary"] + bodies["secondary"]
    for net in drawn.terminals:
        body = "primary" if net in em_balun.PRIMARY_NETS else "secondary"
        assert em_balun.lead_block(blocks, drawn, net) in bodies[body]
    assert not any(first.touches(second) for first in bodies["primary"] for second in bodies["secondary"])

    # one block for each cut array
    vias = em_balun.via_blocks(drawn.shapes)
    cuts = [shape for shape in drawn.shapes if shape.layer in em_balun.VIA_LAYERS]
    assert 0 < len(vias) < len(cuts)
    for cut in cuts:
        assert sum(block.layer == cut.layer and block.contains(cut.x0, cut.y0) and block.contains(cut.x1, cut.y1)
                   for block in vias) == 1

    for start, length in em_balun.port_gaps(drawn):
        assert length > 0


def test_a_short_between_the_windings_fails():
    drawn = balun.draw()
    p2, outp = drawn.terminals["p2"][0], drawn.terminals["outp"][0]
    drawn.add("topmetal2", p2 + 1.0, 2.0, outp - 1.0, 3.0)
    with pytest.raises(ValueError, match="shorted"):
        em_balun.windings(drawn)


def test_filament_paths_run_between_their_terminals():
    drawn = balun.draw()
    for (plus, minus), path in zip(em_balun.PORTS, em_balun.filament_paths(drawn)):
        assert path[0].start == (drawn.terminals[plus][0], 0.0)
        assert path[-1].end == (drawn.terminals[minus][0], 0.0)
        for first, second in zip(path, path[1:]):
            assert first.end == second.start


def test_filament_estimate_is_symmetric_and_plausible():
    estimate = em_balun.filament_matrix(balun.draw())
    assert estimate == pytest.approx(estimate.T)
    assert np.all(np.diag(estimate) > 0)
    assert estimate[1, 1] == pytest.approx(estimate[2, 2], rel=0.1)
    for row, column in ((0, 1), (0, 2), (1, 2)):
        assert 0 < estimate[row, column] < math.sqrt(estimate[row, row] * estimate[column, column])


def test_filament_estimate_of_a_square_loop():
    # one 40 um square turn of 4 um TopMetal2 with a 1 um slot in its south side,
    # against the closed form of its four sides
    side, width, slot = 40.0, 4.0, 1.0
    boxes = [(side / 2 + slot / 2, 0, side, width), (side - width, width, side, side - width),
             (0, side - width, side, side), (0, width, width, side - width), (0, 0, side / 2 - slot / 2, width)]
    path = em_balun.centreline([em_balun.Block("topmetal2", *box, 11.23, 14.23) for box in boxes],
                               (side / 2 + slot / 2, width / 2), (side / 2 - slot / 2, width / 2))
    loop = (sum(em_balun.inductance.partial_self(s.length, s.width, 3.0) for s in path)
            + 2 * sum(em_balun.segment_mutual(a, b) for index, a in enumerate(path) for b in path[index + 1:]))
    closed = 4 * (em_balun.inductance.partial_self(side - width, width, 3.0)
                  - em_balun.inductance.partial_mutual(side - width, side - width))
    assert loop == pytest.approx(closed, rel=0.05)


# GENERATED FILE

@pytest.mark.parametrize("value, text", [
    (33.14e-12, "33.1p"), (4.5e-9, "4.5n"), (0.7123, "0.712"), (-0.25, "-0.25"), (2e-15, "2f"),
])
def test_engineering_notation(value, text):
    assert em_balun.engineering(value) == text
    assert em_balun.spice_number(text) == pytest.approx(value, rel=2e-3)


def test_generated_file_round_trips():
    values = {"balun_lp": 33.14e-12, "balun_lhalf": 50.2e-12, "balun_k": 0.4512, "balun_khalf": 0.2971}
    text = em_balun.generated_text("0123456789abcdef", values, ["Mesh 1.6 um on the metal."])
    lines = text.splitlines()
    assert "layout/em_balun.py" in lines[1] and "make em-balun" in lines[1] and "Do not edit" in lines[1]
    assert "* geometry 0123456789abcdef" in lines
    fingerprint, read = em_balun.read_generated(text)
    assert fingerprint == "0123456789abcdef"
    assert read.keys() == values.keys()
    for name, value in values.items():
        assert read[name] == pytest.approx(value, rel=2e-3)


def test_reader_refuses_a_file_without_its_geometry():
    with pytest.raises(ValueError, match="geometry"):
        em_balun.read_generated(".param balun_lp = 33p\n")
    with pytest.raises(ValueError):
        em_balun.spice_number("33 p")


def test_generated_file_matches_the_drawn_balun():
    fingerprint, values = em_balun.read_generated(em_balun.GENERATED.read_text())
    assert fingerprint == balun.draw().fingerprint(), \
        "netlist/balun_em.sp was solved on another balun geometry, run make em-balun"
    assert set(values) == {"balun_lp", "balun_lhalf", "balun_k", "balun_khalf"}
    assert all(value > 0 for value in values.values())
