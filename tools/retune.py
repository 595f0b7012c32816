"""Nelder-Mead search over the off-core windings on copies of signoff's run folders."""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parents[1]

# WINDINGS
# name in the search: (instance, parameter) in netlist/coils.sp. The balun's windings
# are drawn and solved, so only a redraw moves them.
WINDINGS = {
    "lg": ("xlg", "l"), "le1": ("xle1", "l"), "lint": ("xlint", "l"),
    "ld1": ("xld1", "l"), "le3": ("xle3", "l"),
}

# Ct is drawn in the core, so the search sets its side in the extracted netlist, and
# the side found goes into the layout script and the core's schematic.
CT = re.compile(r"^(X\w+ c3 vdd3 cap_cmim) l=([\d.]+)u w=([\d.]+)u", re.M)

# TARGETS
# Each bound is held with a margin inside the row it guards, and the score is the
# worst ripple plus a steep penalty for every bound missed.
GAIN_FLOOR = 12.5
S11_CEILING = -9.5
NF_CEILING = 5.6
STAGE1_WINDOW = (55.5, 58.5)
BALUN_WINDOW = (63.5, 67.5)
PENALTY = 4.0


def read_windings(text):
    values = {}
    for name, (instance, parameter) in WINDINGS.items():
        match = re.search(rf"^{instance}\s.*?\b{parameter}=([\d.]+)p\b", text, re.M)
        if not match:
            raise ValueError(f"no {parameter}= on {instance} in the netlist")
        values[name] = float(match.group(1))
    return values


def set_windings(text, values):
    for name, (instance, parameter) in WINDINGS.items():
        pattern = rf"^({instance}\s.*?\b{parameter}=)[\d.]+p\b"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)}{values[name]:.3f}p", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{instance} appears {count} times in a run deck")
    return text


def read_ct(cells):
    found = CT.findall(cells)
    if len(found) != 1 or found[0][1] != found[0][2]:
        raise ValueError(f"expected one square cap_cmim from c3 to vdd3 in the extracted core, found {found}")
    return float(found[0][1])


def set_ct(cells, side):
    read_ct(cells)
    return CT.sub(lambda m: f"{m.group(1)} l={side:.3f}u w={side:.3f}u", cells)


def figures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ([-+\d.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


class Runs:
    """The run folders of one signoff sim, replayed with other windings."""

    def __init__(self, sources, scratch, spiceinit):
        self.folders = sorted(p.parent for source in sources for p in Path(source).glob("*/*/run.sp"))
        if not self.folders:
            raise ValueError(f"no run folders under {sources}")
        self.scratch = Path(scratch)
        self.spiceinit = Path(spiceinit).read_text()
        self.decks = {folder: folder.joinpath("run.sp").read_text() for folder in self.folders}
        self.posts = {}
        for folder in self.folders:
            command = folder.joinpath("post.log.cmd").read_text()
            match = re.search(r"-c '(.*)'$", command.strip())
            if not match:
                raise ValueError(f"unread post command in {folder}")
            self.posts[folder] = match.group(1)
        self.cells = {folder: folder.joinpath("cells.spice").read_text() for folder in self.folders}
        self.start = read_windings(self.decks[self.folders[0]])
        self.start["ct"] = read_ct(self.cells[self.folders[0]])
        self.count = 0

    def one(self, folder, values):
        bench, corner = folder.parent.name, folder.name
        work = self.scratch / bench / corner
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(set_windings(self.decks[folder], values))
        (work / ".spiceinit").write_text(self.spiceinit)
        (work / "cells.spice").write_text(set_ct(self.cells[folder], values["ct"]))
        for old in work.glob("*.txt"):
            old.unlink()
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode != 0 or re.search(r"^\s*Error", done.stdout, re.M):
            raise RuntimeError(f"ngspice failed in {work}")
        post = subprocess.run(["bash", "-c", self.posts[folder]], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(work)})
        if post.returncode != 0:
            raise RuntimeError(f"post failed in {work}: {post.stderr[-400:]}")
        return bench, corner, figures(post.stdout + "\n" + done.stdout)

    def evaluate(self, values, workers):
        self.count += 1
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(lambda folder: self.one(folder, values), self.folders))
        return {(bench, corner): value for bench, corner, value in results}


def score(results):
    ripple, miss = 0.0, 0.0
    for (bench, corner), value in results.items():
        if bench == "sparams":
            ripple = max(ripple, value["ripple_db"])
            miss += max(0.0, GAIN_FLOOR - value["gain_min_db"]) + max(0.0, value["s11_max_db"] - S11_CEILING)
        elif bench == "noise":
            miss += max(0.0, value["nf_max_db"] - NF_CEILING)
        elif bench == "stage1":
            peak = value["load_resonance_ghz"]
            miss += max(0.0, STAGE1_WINDOW[0] - peak, peak - STAGE1_WINDOW[1])
        elif bench == "stage2":
            peak = value["load_resonance_ghz"]
            miss += max(0.0, BALUN_WINDOW[0] - peak, peak - BALUN_WINDOW[1])
    return ripple + PENALTY * miss


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spiceinit", help="the .spiceinit of a signoff sim (its spice folder)")
    parser.add_argument("runs", nargs="+", help="spec folders of signoff sims of the benches to hold")
    parser.add_argument("--scratch", default=str(ROOT / "build/retune"))
    parser.add_argument("--points", type=int, default=80, help="simulated points at the most")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--log", default=str(ROOT / "build/retune/log.jsonl"))
    args = parser.parse_args()

    runs = Runs(args.runs, args.scratch, args.spiceinit)
    names = list(WINDINGS) + ["ct"]
    start = np.array([runs.start[name] for name in names])
    log = Path(args.log)
    log.parent.mkdir(parents=True, exist_ok=True)
    best = [np.inf, None]

    def cost(scaled):
        values = dict(zip(names, start * scaled))
        results = runs.evaluate(values, args.workers)
        value = score(results)
        record = {"values": values, "score": value,
                  "figures": {f"{b} {c}": v for (b, c), v in results.items()}}
        with log.open("a") as handle:
            handle.write(json.dumps(record) + "\n")
        if value < best[0]:
            best[:] = [value, values]
        print(f"{runs.count:3d} {value:.3f} " + " ".join(f"{n}={v:.2f}" for n, v in values.items()), flush=True)
        return value

    # Steps of 5 percent on every winding to start, and a point count rather than a tolerance to stop.
    simplex = [np.ones(len(names))] + [np.ones(len(names)) + 0.05 * np.eye(len(names))[i] for i in range(len(names))]
    minimize(cost, np.ones(len(names)), method="Nelder-Mead",
             options={"maxfev": args.points, "initial_simplex": np.array(simplex), "xatol": 1e-3, "fatol": 1e-3})
    print("best", f"{best[0]:.3f}", json.dumps(best[1]))


if __name__ == "__main__":
    sys.exit(main())
