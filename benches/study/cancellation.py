"""Noise figure with and without the M3 cancellation path, from the cancellation study."""

import os
import sys

sys.path.insert(0, os.environ.get("ROOT", "."))
from measure import rf  # noqa: E402
from measure.results import main_guard, read_table  # noqa: E402


def measure(folder):
    print("case     nf_3g1_db  nf_5g5_db  nf_8g_db  nf_max_db  spread_db")
    for case in ("with", "without"):
        freq, noise = read_table(os.path.join(folder, f"noise_{case}.dat"), ["onoise_spectrum"])
        _, gain = read_table(os.path.join(folder, f"gain_{case}.dat"), ["v(rfout)"])
        nf_db = rf.noise_figure_db(noise["onoise_spectrum"], gain["v(rfout)"], 100.0)
        print(f"{case:8s} {nf_db[0]:9.2f}  {rf.at_frequency(freq, nf_db, 5.5e9):9.2f}  {nf_db[-1]:8.2f}"
              f"  {nf_db.max():9.2f}  {nf_db.max() - nf_db.min():9.2f}")


if __name__ == "__main__":
    main_guard(measure)
