import shutil
import subprocess

import numpy as np
import pytest

from measure.spicedata import read_wrdata
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Q is Im(Z)/Re(Z) at one end of a winding, the other end grounded and every other
# winding open, at 60.5 GHz.
DECK = """coil q
.include {netlist}/coil.sp
.include {netlist}/balun.sp
xcoil a 0 0 coil l={l}
icoil 0 a dc 0 ac 1
xprimary p 0 po1 po2 0 0 balun
iprimary 0 p dc 0 ac 1
xsecondary sp1 sp2 s so2 0 0 balun
rsp1 sp1 0 1g
rsp2 sp2 0 1g
rso2 so2 0 1g
isecondary 0 s dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 3 60e9 61e9
wrdata q.txt v(a) v(p) v(s)
.endc
.end
"""


def quality(tmp_path, l):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH, so the coil models cannot be checked")
    folder = tmp_path / f"q_{l}"
    folder.mkdir()
    (folder / "q.sp").write_text(DECK.format(netlist=ROOT / "netlist", l=l))
    subprocess.run([ngspice, "-b", "q.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    data = read_wrdata(folder / "q.txt")
    at = int(np.argmin(np.abs(data["frequency"] - 60.5e9)))
    assert data["frequency"][at] == 60.5e9
    return {name: data[name][at].imag / data[name][at].real for name in ("v(a)", "v(p)", "v(s)")}


# The balun runs at the windings of its EM solve, the coils over their range.
@pytest.mark.parametrize("l", ["10p", "49p", "182p"])
def test_whole_q_is_12_at_60p5_ghz(tmp_path, l):
    q = quality(tmp_path, l)
    assert q["v(a)"] == pytest.approx(12.0, rel=0.015), "coil"
    assert q["v(p)"] == pytest.approx(12.0, rel=0.015), "balun primary"
    assert q["v(s)"] == pytest.approx(12.0, rel=0.015), "balun secondary half"
