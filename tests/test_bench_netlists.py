import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TEST_BLOCK_PINS = {"tx", "te", "det", "detref"}
TEST_BLOCKS = {"xloopback", "xdetector"}


def subckt_lines(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(words)
    raise ValueError(f"no subcircuit {name} in {path}")


def instances(lines):
    return {words[0]: words for words in lines if words[0].lower().startswith("x")}


def coil_values(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(xl\w+|xbalun)\s.*\b(?:l|lp)=(\S+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def test_testoff_reference_core_is_the_core_less_its_test_blocks():
    core = instances(subckt_lines(ROOT / "netlist" / "lna_core.sp", "lna_core"))
    reference = instances(subckt_lines(ROOT / "netlist" / "reference_core.sp", "reference_core"))
    expected = {name: words for name, words in core.items() if name not in TEST_BLOCKS}
    assert reference == expected


def test_testoff_reference_top_is_the_top_less_its_test_pins():
    top = instances(subckt_lines(ROOT / "netlist" / "lna.sp", "lna"))
    reference = instances(subckt_lines(ROOT / "benches" / "testoff.sp", "reference"))
    expected = {}
    for name, words in top.items():
        words = [w for w in words if w not in TEST_BLOCK_PINS]
        expected[name] = ["reference_core" if w == "lna_core" else w for w in words]
    assert reference == expected


def test_stage_benches_use_the_top_level_itself():
    top = instances(subckt_lines(ROOT / "netlist" / "lna.sp", "lna"))
    assembled = instances(subckt_lines(ROOT / "benches" / "assembled.sp", "assembled"))
    assert assembled == top


@pytest.mark.parametrize("bench", ["stage1.sp", "stage2.sp"])
def test_stage_benches_load_the_assembled_amplifier(bench):
    text = (ROOT / "benches" / bench).read_text()
    assert ".include assembled.sp" in text
    assert re.search(r"^xdut\s.*\bassembled$", text, re.MULTILINE)


def test_coil_values_are_read():
    values = coil_values(ROOT / "netlist" / "lna.sp")
    assert set(values) == {"xlg", "xle1", "xlint", "xlb2", "xld1", "xle3", "xbalun"}


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError):
        subckt_lines(ROOT / "netlist" / "lna.sp", "no_such_block")
