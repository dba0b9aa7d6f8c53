"""Input conductance of node A from the rezin study, against the first-order formula."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", "."))
from measure.results import main_guard, read_table  # noqa: E402

COUPLING = 0.7
TURNS = 1.75
PRIMARY = 3.5e-9
BLOCK_SIDE = 26e-6
BLOCK_FARAD = 1.5e-3 * BLOCK_SIDE ** 2 + 40e-12 * 4 * BLOCK_SIDE


def formula(freq, gm1):
    """Re(Yin) = (k/n)(1 + k/n) gm1 / (1 + j w gm1 Ls (1 - k^2))."""
    secondary = PRIMARY / TURNS ** 2
    ratio = COUPLING / TURNS
    omega = 2 * math.pi * freq
    return np.real(ratio * (1 + ratio) * gm1 / (1 + 1j * omega * gm1 * secondary * (1 - COUPLING ** 2)))


def measure(folder):
    _, op = read_table(os.path.join(folder, "gm1.dat"), ["gm1"])
    gm1 = float(op["gm1"][0])
    freq, nodes = read_table(os.path.join(folder, "node_a.dat"))
    omega = 2 * math.pi * freq
    drive = nodes["v(xdut.rfin_p_die)"] - nodes["v(xdut.rfin_n_die)"]
    node_a = nodes["v(xdut.ap)"] - nodes["v(xdut.an)"]
    # both voltages are differential, so their ratio is the admittance of one half
    current = (drive - node_a) * 1j * omega * BLOCK_FARAD
    simulated = np.real(current / node_a)
    print(f"gm1 {gm1 * 1e3:.2f} mS, conductance per half in mS and its resistance in ohm")
    print("freq_ghz  simulated_ms  formula_ms  simulated_ohm  formula_ohm")
    for index in range(0, len(freq), 7):
        predicted = formula(freq[index], gm1)
        print(f"{freq[index] / 1e9:8.2f}  {simulated[index] * 1e3:12.2f}  {predicted * 1e3:10.2f}"
              f"  {1 / simulated[index]:13.1f}  {1 / predicted:11.1f}")


if __name__ == "__main__":
    main_guard(measure)
