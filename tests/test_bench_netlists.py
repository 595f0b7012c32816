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


@pytest.mark.parametrize("bench", ["stage1.sp", "stage2.sp", "core_dc.sp"])
def test_benches_build_the_top_level_from_the_same_lines(bench):
    top = instances(subckt_lines(ROOT / "netlist" / "lna.sp", "lna"))
    lines = [line.split() for line in (ROOT / "benches" / bench).read_text().splitlines()]
    deck = {words[0]: words for words in lines if words and words[0] in ("xcore", "xcoils")}
    expected = {name: ["0" if w == "vss" else w for w in words] for name, words in top.items()}
    assert deck == expected


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError):
        subckt_lines(ROOT / "netlist" / "lna.sp", "no_such_block")


def test_every_amplifier_bench_passes_the_route_scale_and_the_balun_coupling():
    # The rows across the route error and below the solved balun coupling set routes
    # and balun_dk on the bench, so a deck that leaves them off its top level would
    # run at the computed routes and the solved coupling alone.
    checked = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = [line.split() for line in deck.read_text().splitlines()]
        params = {words[1].split("=")[0] for words in lines if words[:1] == [".param"] and len(words) > 1}
        if "routes" in params:
            assert "balun_dk" in params, deck.name
        if "routes" not in params:
            assert not any(words and words[0].startswith("x") and words[-1] in ("lna", "coils", "reference")
                           for words in lines), deck.name
            continue
        for words in lines:
            if words and words[0].startswith("x") and any(w in ("lna", "coils", "reference") for w in words):
                assert words[-2:] == ["routes={routes}", "balun_dk={balun_dk}"], (deck.name, words)
                checked += 1
    assert checked >= 12
