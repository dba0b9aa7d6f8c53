"""Histogram of the dice, drawn from the CSV of the dice record (make dice)."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
from records import gain_band  # noqa: E402
RECORD = os.path.join("build", "records", "dice.csv")
FIGURE = os.path.join("doc", "model_dice.png")
BIN_DB = 0.1


def read_record():
    path = os.path.join(ROOT, RECORD)
    if not os.path.isfile(path):
        sys.exit(f"{RECORD} is missing; run make dice first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    typical = [row for row in rows if row["group"] == "typical"]
    dice = [row for row in rows if row["group"] == "die"]
    if len(typical) != 1 or not dice:
        sys.exit(f"{RECORD} holds {len(typical)} typical rows and {len(dice)} dice, not one and some")
    return typical[0], dice


def main():
    print(f"reading {RECORD}", flush=True)
    typical_row, dice = read_record()
    fall, rise = gain_band()
    typical = float(typical_row["gain_trimmed_db"])
    before = np.array([float(row["gain_code8_db"]) for row in dice])
    after = np.array([float(row["gain_trimmed_db"]) for row in dice])

    # common bins on a 0.1 dB grid
    low = np.floor(min(before.min(), after.min(), typical - fall) / BIN_DB) * BIN_DB
    high = np.ceil(max(before.max(), after.max(), typical + rise) / BIN_DB) * BIN_DB
    bins = np.arange(low, high + BIN_DB / 2, BIN_DB)

    # draw both histograms over the band
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.axvspan(typical - fall, typical + rise, color="0.9", zorder=0,
                 label=f"-{fall:g} to +{rise:g} dB about typical")
    axis.axvline(typical, color="0.5", linewidth=0.6, zorder=0)
    axis.hist(before, bins=bins, histtype="step", color="tab:red", linewidth=1.2, label="code 8")
    axis.hist(after, bins=bins, color="tab:blue", alpha=0.6, label="picked code")
    axis.set_xlabel("S21 at 6.5 GHz, dB")
    axis.set_ylabel(f"dice in {BIN_DB:g} dB")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.grid(True, axis="y", color="0.8", linewidth=0.5)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"unawideband model gain of {len(dice)} dice before and after trim, typical {typical:.2f} dB",
                   fontsize=10)
    figure.tight_layout()

    # write the PNG with its source named in its metadata
    figure.savefig(os.path.join(ROOT, FIGURE), dpi=100,
                   metadata={"Description": f"drawn by doc/dice_plot.py from {RECORD}"})
    print(f"wrote {FIGURE}", flush=True)


if __name__ == "__main__":
    main()
