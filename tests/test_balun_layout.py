import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import balun  # noqa: E402
import balun_trace  # noqa: E402

SHORT = "p1, p2 and outp, ct, outn lie on one net"


def written(drawn, path):
    balun.library(drawn).write_gds(str(path))
    return path


def findings(path):
    return balun_trace.trace(path, balun.LAYERS, balun.LABEL_TYPE)


def added(path, drawn_gds):
    """Findings beyond those of the balun as drawn, so that each planted case is judged on its own."""
    base = findings(drawn_gds)
    return [finding for finding in findings(path) if finding not in base]


@pytest.fixture(scope="module")
def drawn_gds(tmp_path_factory):
    return written(balun.draw(), tmp_path_factory.mktemp("balun") / "balun.gds")


def test_each_winding_is_one_net_of_its_own(drawn_gds):
    extraction = balun_trace.Extraction(drawn_gds, balun.LAYERS, balun.LABEL_TYPE)
    primary = {extraction.net(label).cluster_id for label in ("p1", "p2")}
    secondary = {extraction.net(label).cluster_id for label in ("outp", "ct", "outn")}
    assert len(primary) == 1 and len(secondary) == 1
    assert primary != secondary
    assert findings(drawn_gds) == []


def test_a_via_between_the_windings_is_a_short(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/balun.py", tmp_path / "layout/balun.py")
    fault = ROOT / "tests/faults/balun_short.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(fault)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("balun_shorted", tmp_path / "layout/balun.py")
    shorted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(shorted)

    path = tmp_path / "shorted.gds"
    shorted.library(shorted.draw()).write_gds(str(path))
    found = balun_trace.trace(path, shorted.LAYERS, shorted.LABEL_TYPE)
    assert any(SHORT in finding for finding in found), found


def test_a_cut_primary_is_open(drawn_gds, tmp_path):
    drawn = balun.draw()
    x, _ = drawn.terminals["p2"]
    drawn.shapes = [shape for shape in drawn.shapes
                    if not (shape.layer == "topmetal1" and shape.y0 == balun.RUN and shape.x0 <= x <= shape.x1)]
    found = added(written(drawn, tmp_path / "open.gds"), drawn_gds)
    assert len(found) == 1 and found[0].startswith("primary: its labels lie on 2 nets"), found


def test_a_bridged_slot_is_a_shorted_turn(tmp_path):
    drawn = balun.draw()
    (p1, _), (p2, _) = drawn.terminals["p1"], drawn.terminals["p2"]
    drawn.add("topmetal1", p1, balun.RUN, p2, balun.RUN + balun.LEAD)
    found = findings(written(drawn, tmp_path / "bridged.gds"))
    assert found and all(finding.startswith("primary: topmetal1 closes a loop") for finding in found), found


def test_metal_off_the_windings_is_found(drawn_gds, tmp_path):
    drawn = balun.draw()
    drawn.add("metal5", 20.0, 30.0, 24.0, 34.0)
    found = added(written(drawn, tmp_path / "island.gds"), drawn_gds)
    assert found == ["metal5 at (20.000, 30.000)-(24.000, 34.000), 16.00 um2, lies on neither winding"]


def test_a_shape_on_another_layer_is_refused(drawn_gds, tmp_path):
    library = gdstk.read_gds(str(drawn_gds))
    library.top_level()[0].add(gdstk.rectangle((0, 0), (1, 1), layer=50, datatype=0))
    library.write_gds(str(tmp_path / "metal4.gds"))
    assert added(tmp_path / "metal4.gds", drawn_gds) == ["layer 50/0 is drawn but not traced"]


def test_a_missing_label_fails(drawn_gds, tmp_path):
    library = gdstk.read_gds(str(drawn_gds))
    top = library.top_level()[0]
    top.remove(*[label for label in top.labels if label.text == "ct"])
    library.write_gds(str(tmp_path / "unlabelled.gds"))
    with pytest.raises(balun_trace.TraceError, match="ct"):
        findings(tmp_path / "unlabelled.gds")


def test_an_unreadable_or_empty_balun_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(balun_trace.TraceError):
        findings(tmp_path / "garbled.gds")

    library = gdstk.Library("empty")
    cell = library.new_cell("balun")
    cell.add(gdstk.Label("p1", (0, 0), layer=balun.LAYERS["topmetal2"][0], texttype=balun.LABEL_TYPE))
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(balun_trace.TraceError):
        findings(tmp_path / "empty.gds")
