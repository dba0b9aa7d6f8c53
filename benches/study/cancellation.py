"""Noise figure of stage 1 with M3 at several sizes and with M3 removed."""

import os
import sys

sys.path.insert(0, os.environ.get("ROOT", "."))
from measure import rf  # noqa: E402
from measure.results import main_guard, read_table  # noqa: E402

SOURCE_OHM = 100.0
COUPLING = 0.7
TURNS = 1.75
LEG_OHM = 50.0


def figures(folder):
    freq, noise = read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum"])
    _, gain = read_table(os.path.join(folder, "gain.dat"), ["v(rfout)"])
    _, currents = read_table(os.path.join(folder, "currents.dat"), ["m1_ma", "m2_ma", "m3_ma", "gm3_ms"])
    nf_db = rf.noise_figure_db(noise["onoise_spectrum"], gain["v(rfout)"], SOURCE_OHM)
    row = {name: float(values[0]) for name, values in currents.items()}
    row.update(nf_3g1=nf_db[0], nf_5g5=rf.at_frequency(freq, nf_db, 5.5e9), nf_8g=nf_db[-1],
               nf_max=nf_db.max(), spread=nf_db.max() - nf_db.min())
    return row


def measure(folder):
    cases = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    rows = {case: figures(os.path.join(folder, case)) for case in cases}
    reference = rows.get("removed")
    print("case             m2_ma  m3_ma  gm3_ms  gm3_k_rs_n  nf_3g1  nf_5g5  nf_8g  nf_max  spread  against_removed")
    for case, row in rows.items():
        cancelled = row["gm3_ms"] * 1e-3 * COUPLING * LEG_OHM / TURNS
        against = f"{row['nf_max'] - reference['nf_max']:+.2f}" if reference else "n/a"
        print(f"{case:15s} {row['m2_ma']:6.2f} {row['m3_ma']:6.2f} {row['gm3_ms']:7.2f} {100 * cancelled:10.1f}%"
              f" {row['nf_3g1']:7.2f} {row['nf_5g5']:7.2f} {row['nf_8g']:6.2f} {row['nf_max']:7.2f}"
              f" {row['spread']:7.2f}  {against}")


if __name__ == "__main__":
    main_guard(measure)
