import copy
import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lna_core  # noqa: E402
import route_trace  # noqa: E402

# Draws the core from the copied layout folder and prints the trace's findings as its last line.
DRAW_AND_TRACE = """
import json, sys
sys.path.insert(0, sys.argv[1])
import lna_core, route_trace
library, core = lna_core.draw("lna_core", lna_core.kit_cells(lna_core.DEVICES), True)
library.write_gds(sys.argv[2])
print(json.dumps(route_trace.trace(sys.argv[2], core.routes)))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    library, core = lna_core.draw("lna_core", lna_core.kit_cells(lna_core.DEVICES), True)
    path = tmp_path_factory.mktemp("trace") / "lna_core.gds"
    library.write_gds(str(path))
    return core, path


def test_every_route_is_drawn_and_every_drawn_route_recorded(drawn):
    core, path = drawn
    assert route_trace.trace(path, core.routes) == []


def test_an_unrecorded_jog_is_found(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    fault = ROOT / "tests/faults/unrecorded_jog.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(fault)], cwd=tmp_path, check=True)
    run = subprocess.run([sys.executable, "-c", DRAW_AND_TRACE, str(tmp_path / "layout"), str(tmp_path / "jog.gds")],
                         cwd=tmp_path, capture_output=True, text=True, check=True)
    findings = json.loads(run.stdout.strip().splitlines()[-1])
    assert findings
    assert {finding.split(":")[0] for finding in findings} == {"e3"}, findings


def test_a_bar_off_its_metal_is_found(drawn):
    core, path = drawn
    moved = copy.deepcopy(core.routes)
    column = next(bar for bar in moved.carried["e3"] if bar.layer == "topmetal2")
    moved.carried["e3"].append(dataclasses.replace(column, x0=column.x0 - 10.0, x1=column.x1 - 10.0))
    findings = route_trace.trace(path, moved)
    assert len(findings) == 1
    assert findings[0].startswith("e3: carried topmetal2 bar") and "off its net's metal" in findings[0]


def test_a_missing_terminal_label_fails(drawn, tmp_path):
    core, path = drawn
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.top_level() if cell.name == "lna_core")
    top.remove(*[label for label in top.labels if label.text == "b1"])
    library.write_gds(str(tmp_path / "unlabelled.gds"))
    with pytest.raises(route_trace.TraceError, match="b1"):
        route_trace.trace(tmp_path / "unlabelled.gds", core.routes)


def test_an_unreadable_or_empty_core_fails(drawn, tmp_path):
    core, _ = drawn
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(route_trace.TraceError):
        route_trace.trace(tmp_path / "garbled.gds", core.routes)

    library = gdstk.Library("empty")
    cell = library.new_cell("lna_core")
    cell.add(gdstk.Label("b1", (0, 0), layer=134, texttype=route_trace.LABEL_TYPE))
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(route_trace.TraceError):
        route_trace.trace(tmp_path / "empty.gds", core.routes)
