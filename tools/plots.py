"""Gain, noise figure, S11, K and test-mode error against frequency at the four corners."""
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.noise import noise_figure_db, worst_in_band  # noqa: E402
from measure.sparams import figures, mixed_mode_two_port, rollett  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.testmode import FREQUENCIES_GHZ  # noqa: E402
from touchstone import require_extracted, three_port  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
BENCHES = ("sparams", "noise", "loopback")
COLORS = {"tt": "tab:blue", "slow_hot": "tab:orange", "slow_cold": "tab:purple", "fast_cold": "tab:green"}

# tt is drawn first and wider, so it stays visible under a corner that lies on it
WIDTHS = {"tt": 2.4, "slow_hot": 1.2, "slow_cold": 1.2, "fast_cold": 1.2}
BAND_GHZ = (57.0, 64.0)
METADATA = {"Software": "tools/plots.py (make plots), from the extracted core "
                        "at tt, slow_hot, slow_cold and fast_cold"}


def corner_folders(spec):
    """Run folders by bench and corner, or an error naming every one that is missing."""
    folders = {(bench, corner): spec / bench / corner for bench in BENCHES for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise ValueError("no run folder " + ", ".join(missing))
    for folder in folders.values():
        require_extracted(folder)
    return folders


def post_values(path, names):
    """Values printed as 'name = value' by a bench's post script."""
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ValueError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} is {value.strip()!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def read_corner(folders, corner):
    two_port = mixed_mode_two_port(three_port(folders["sparams", corner], mode=0))
    k, _ = rollett(two_port.s)
    summary = figures(two_port)

    noise = read_wrdata(folders["noise", corner] / "noise.txt")
    nf_db = noise_figure_db(noise["inoise_spectrum"])
    summary["nf_max_db"], _ = worst_in_band(noise["frequency"], nf_db, (57e9, 64e9))

    # same tags as benches/loopback.py prints them
    tags = [f"error_db_{ghz:g}".replace(".", "p") for ghz in FREQUENCIES_GHZ]
    errors = np.array(post_values(folders["loopback", corner] / "post.log", tags))
    summary["testmode_error_db"] = float(np.max(np.abs(errors)))

    return {
        "ghz": two_port.f / 1e9,
        "gain_db": 20 * np.log10(np.abs(two_port.s[:, 1, 0])),
        "s11_db": 20 * np.log10(np.abs(two_port.s[:, 0, 0])),
        "k": k,
        "noise_ghz": noise["frequency"] / 1e9,
        "nf_db": nf_db,
        "errors_db": errors,
        "summary": summary,
    }


# FIGURES

def axes_for(xlim, band=True):
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    if band:
        axes.axvspan(*BAND_GHZ, color="0.9")
    axes.set_xlim(*xlim)
    axes.set_xlabel("Frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    return figure, axes


def finish(figure, axes, folder, name, ylabel, limits, legend="best"):
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7, loc=legend)
    figure.tight_layout()
    figure.savefig(folder / f"{name}.png", metadata=METADATA)
    plt.close(figure)


def curves(folder, name, data, x, y, ylabel, limit, xlim, log=False, legend="best"):
    figure, axes = axes_for(xlim, band=xlim != BAND_GHZ)
    for corner, values in data.items():
        shown = (values[x] >= xlim[0]) & (values[x] <= xlim[1])
        axes.plot(values[x][shown], values[y][shown], color=COLORS[corner], label=corner,
                  linewidth=WIDTHS[corner])
    if log:
        axes.set_yscale("log")
    finish(figure, axes, folder, name, ylabel, [limit], legend)


def testmode_errors(folder, data):
    figure, axes = axes_for((56.0, 65.0), band=False)
    for corner, values in data.items():
        axes.plot(FREQUENCIES_GHZ, values["errors_db"], color=COLORS[corner], label=corner,
                  marker="o", markersize=4, linewidth=WIDTHS[corner] - 0.2)
    axes.axhline(0.0, color="0.5", linewidth=0.5)
    axes.set_ylim(-2.5, 2.5)
    finish(figure, axes, folder, "testmode_error", "Estimate less AC gain (dB)", [-2.0, 2.0],
           legend="lower left")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER PLOTS_FOLDER")
    spec, plots = Path(argv[1]), Path(argv[2])

    try:
        folders = corner_folders(spec)
        data = {corner: read_corner(folders, corner) for corner in CORNERS}
    except ValueError as error:
        sys.exit(f"plots.py: {error}")

    plots.mkdir(parents=True, exist_ok=True)
    curves(plots, "gain", data, "ghz", "gain_db", "Transducer gain (dB)", 10, (40, 80))
    curves(plots, "s11", data, "ghz", "s11_db", "S11 (dB)", -7, (40, 80))
    curves(plots, "nf", data, "noise_ghz", "nf_db", "Noise figure (dB)", 6.5, BAND_GHZ)
    curves(plots, "k", data, "ghz", "k", "Rollett K, normal mode", 1, (1, 100), log=True)
    testmode_errors(plots, data)

    print("| Corner | Gain, lowest (dB) | Noise figure, highest (dB) | S11, highest (dB) "
          "| K, lowest | Test-mode error, largest (dB) |")
    print("|---|---|---|---|---|---|")
    for corner, values in data.items():
        summary = values["summary"]
        print(f"| {corner} | {summary['gain_min_db']:.2f} | {summary['nf_max_db']:.2f} "
              f"| {summary['s11_max_db']:.2f} | {summary['k_min']:.2f} "
              f"| {summary['testmode_error_db']:.2f} |")
    print(f"plots written to {plots}")


if __name__ == "__main__":
    main(sys.argv)
