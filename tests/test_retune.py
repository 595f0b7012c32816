import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import retune  # noqa: E402

COILS = (ROOT / "netlist" / "coils.sp").read_text()


def test_windings_read_and_set_on_the_coils_netlist():
    values = retune.read_windings(COILS)
    assert set(values) == set(retune.WINDINGS)
    changed = retune.set_windings(COILS, {name: value + 1.0 for name, value in values.items()})
    assert retune.read_windings(changed) == pytest.approx({name: value + 1.0 for name, value in values.items()})
    assert changed.count("\n") == COILS.count("\n")


def test_a_missing_or_repeated_winding_fails():
    values = retune.read_windings(COILS)
    with pytest.raises(ValueError):
        retune.read_windings(COILS.replace("xle3 ", "xle4 "))
    line = next(line for line in COILS.splitlines() if line.startswith("xlg "))
    with pytest.raises(ValueError):
        retune.set_windings(COILS + line + "\n", values)


def test_figures_read_only_whole_lines():
    assert retune.figures("gain_min_db = 12.5\nnoise\n ripple_db = -1e-3 \nk = nan\n") == {
        "gain_min_db": 12.5, "ripple_db": -1e-3}


def sparams(ripple, gain=15.0, s11=-12.0):
    return {"ripple_db": ripple, "gain_min_db": gain, "s11_max_db": s11}


def test_score_is_the_worst_ripple_in_either_order():
    first = {("sparams", "a"): sparams(1.2), ("sparams", "b"): sparams(2.1)}
    second = {("sparams", "b"): sparams(2.1), ("sparams", "a"): sparams(1.2)}
    assert retune.score(first) == retune.score(second) == pytest.approx(2.1)


def test_score_charges_every_bound_missed():
    base = {("sparams", "a"): sparams(2.0)}
    low_gain = {("sparams", "a"): sparams(2.0, gain=retune.GAIN_FLOOR - 0.5)}
    poor_match = {("sparams", "a"): sparams(2.0, s11=retune.S11_CEILING + 0.5)}
    noisy = {**base, ("noise", "a"): {"nf_max_db": retune.NF_CEILING + 0.5}}
    high_stage = {**base, ("stage1", "tt"): {"load_resonance_ghz": retune.STAGE1_WINDOW[1] + 0.5}}
    for case in (low_gain, poor_match, noisy, high_stage):
        assert retune.score(case) == pytest.approx(2.0 + retune.PENALTY * 0.5)


CELLS = """.subckt lna_core c3 vdd3 vss
X7 c3 vdd3 cap_cmim l=7.4u w=7.4u
X8 vdd3 vss cap_cmim l=20u w=20u
.ends
"""


def test_ct_read_and_set_on_the_extracted_core():
    assert retune.read_ct(CELLS) == 7.4
    changed = retune.set_ct(CELLS, 7.9)
    assert retune.read_ct(changed) == pytest.approx(7.9)
    assert "X8 vdd3 vss cap_cmim l=20u w=20u" in changed


@pytest.mark.parametrize("cells", [
    CELLS.replace("X7 c3 vdd3", "X7 c2 vdd3"),
    CELLS + "X9 c3 vdd3 cap_cmim l=2u w=2u\n",
    CELLS.replace("l=7.4u w=7.4u", "l=7.4u w=6u"),
])
def test_ct_missing_repeated_or_oblong_fails(cells):
    with pytest.raises(ValueError):
        retune.read_ct(cells)
