"""Datasheet curves from signoff sim runs of the sparams and noise benches.

Writes doc/gain_match.png and doc/noise_figure.png. Each corner is simulated
afresh with `signoff sim`, so the plots show the circuits as committed, with
the drawn blocks extracted and the trim code that each bench picks. Corners
and limits come from the sign-off configuration.
"""

import os
import shutil
import subprocess
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from measure import rf  # noqa: E402
from measure.results import read_table  # noqa: E402
from measure.sparams import differential_network  # noqa: E402

CONFIG = "signoff/unawideband.toml"
LIMITS = "signoff/unawideband.limits.toml"
BAND = (3.1, 8.0)


def configuration():
    """Corners and row limits of the sign-off configuration."""
    corners, limits = [], {}
    for path in (LIMITS, CONFIG):
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            limits[row["name"]] = row
    return corners, limits


def simulate(bench, corner, keep):
    """Run one bench at one corner and copy its result files."""
    print(f"running {bench} at {corner}", flush=True)
    # signoff sim exits 1 when any row misses, so the curves are judged by
    # their own result files instead
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                   stdout=subprocess.DEVNULL)
    source = os.path.join(ROOT, "build", "signoff", f"unawideband.sim.{bench}", "spec", bench, corner)
    result = os.path.join(source, f"{bench}.dat")
    if not os.path.isfile(result):
        sys.exit(f"signoff sim of {bench} at {corner} wrote no {bench}.dat")
    target = os.path.join(keep, f"{bench}_{corner}")
    shutil.copytree(source, target)
    return target


def shade_band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)
    axis.grid(True, color="0.8", linewidth=0.5)


def main():
    corners, limits = configuration()
    keep = tempfile.mkdtemp(prefix="unawideband_plots_")
    figure, (gain_axis, match_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    noise_figure, noise_axis = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        folder = simulate("sparams", corner, keep)
        freq, two_port = differential_network(os.path.join(folder, "sparams.dat"))
        gain_axis.plot(freq / 1e9, rf.db20(two_port[:, 1, 0]), label=corner)
        match_axis.plot(freq / 1e9, rf.db20(two_port[:, 0, 0]), label=corner)

        folder = simulate("noise", corner, keep)
        freq, noise = read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum"])
        _, gain = read_table(os.path.join(folder, "gain.dat"), ["v(rfout)"])
        noise_axis.plot(freq / 1e9, rf.noise_figure_db(noise["onoise_spectrum"], gain["v(rfout)"], 100.0),
                        label=corner)

    gain_axis.axhline(limits["s21_min"]["min"], color="k", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("S21, dB")
    gain_axis.set_ylim(-10, 25)
    gain_axis.legend(fontsize=8, ncol=3)
    match_axis.axhline(limits["sdd11_max"]["max"], color="k", linestyle="--", linewidth=0.8)
    match_axis.set_ylabel("Sdd11, dB")
    match_axis.set_xlabel("frequency, GHz")
    for axis in (gain_axis, match_axis):
        shade_band(axis)
    figure.suptitle("unawideband, drawn blocks extracted, picked trim code")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "gain_match.png"), dpi=90)

    noise_axis.axhline(limits["nf_max"]["max"], color="k", linestyle="--", linewidth=0.8)
    noise_axis.set_ylabel("noise figure, dB")
    noise_axis.set_xlabel("frequency, GHz")
    noise_axis.set_ylim(0, 6)
    noise_axis.legend(fontsize=8, ncol=3)
    shade_band(noise_axis)
    noise_figure.tight_layout()
    noise_figure.savefig(os.path.join(ROOT, "doc", "noise_figure.png"), dpi=90)
    shutil.rmtree(keep)
    print("wrote doc/gain_match.png and doc/noise_figure.png")


if __name__ == "__main__":
    main()
