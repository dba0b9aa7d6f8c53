"""Gain spread figure, drawn from the CSV of the spread record (make spread)."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
from records import gain_band  # noqa: E402
RECORD = os.path.join("build", "records", "spread.csv")
FIGURE = os.path.join("doc", "gain_spread.png")


def read_record():
    path = os.path.join(ROOT, RECORD)
    if not os.path.isfile(path):
        sys.exit(f"{RECORD} is missing; run make spread first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    groups = {row["group"] for row in rows}
    if groups != {"corner", "crossing", "sample"}:
        sys.exit(f"{RECORD} holds the groups {', '.join(sorted(groups))}, not corner, crossing and sample")
    return rows


def draw_pairs(axis, rows, labels, rotation):
    positions = range(len(rows))
    before = [float(row["gain_code8_db"]) for row in rows]
    after = [float(row["gain_trimmed_db"]) for row in rows]
    axis.vlines(positions, before, after, color="0.6", linewidth=0.8)
    axis.plot(positions, before, "o", markerfacecolor="white", markeredgecolor="tab:red", label="code 8")
    axis.plot(positions, after, "o", color="tab:blue", label="picked code")
    axis.set_xticks(list(positions), labels, rotation=rotation, ha="right" if rotation else "center", fontsize=8)


def main():
    print(f"reading {RECORD}", flush=True)
    rows = read_record()
    fall, rise = gain_band()
    typical = next(float(row["gain_trimmed_db"]) for row in rows if row["group"] == "corner" and row["run"] == "tt")

    # keep one entry of a crossing that is also a sign-off corner
    corners = [row for row in rows if row["group"] == "corner"]
    corner_names = {row["run"] for row in corners}
    crossings = [row for row in rows if row["group"] == "crossing" and row["run"] not in corner_names]
    samples = [row for row in rows if row["group"] == "sample"]

    # draw corners and crossings beside the samples
    figure, (corner_axis, sample_axis) = plt.subplots(
        1, 2, figsize=(8, 4.5), sharey=True, gridspec_kw={"width_ratios": [9, 10]})
    draw_pairs(corner_axis, corners + crossings, [row["run"] for row in corners + crossings], 45)
    corner_axis.axvline(len(corners) - 0.5, color="0.4", linestyle=":", linewidth=0.8)
    corner_axis.set_title("corners, then crossings", fontsize=9)
    corner_axis.set_ylabel("S21 at 6.5 GHz, dB")
    draw_pairs(sample_axis, samples, [row["run"].rsplit("_", 1)[-1] for row in samples], 0)
    sample_axis.set_title("mismatch samples at tt", fontsize=9)
    sample_axis.set_xlabel("sample")
    for axis in (corner_axis, sample_axis):
        axis.axhspan(typical - fall, typical + rise, color="0.9", zorder=0)
        axis.axhline(typical, color="0.5", linewidth=0.6, zorder=0)
        axis.grid(True, axis="y", color="0.8", linewidth=0.5)
    corner_axis.legend(fontsize=8, loc="lower left")
    figure.suptitle(f"unawideband gain before and after trim, shaded from -{fall:g} to +{rise:g} dB about typical",
                    fontsize=10)
    figure.tight_layout()

    # write the PNG with its source named in its metadata
    figure.savefig(os.path.join(ROOT, FIGURE), dpi=100,
                   metadata={"Description": f"drawn by doc/spread_plot.py from {RECORD}"})
    print(f"wrote {FIGURE}", flush=True)


if __name__ == "__main__":
    main()
