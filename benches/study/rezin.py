"""Input conductance of node A from the rezin study, against the first-order formula."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.environ.get("ROOT", ".")
sys.path.insert(0, ROOT)
from measure.results import MeasurementError, main_guard, read_table  # noqa: E402

COUPLING = 0.7
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12


def circuit_values():
    """Turns ratio, primary and DC block capacitance as the circuit files give them."""
    with open(os.path.join(ROOT, "circuits", "lna_coils.sp")) as handle:
        coil = re.search(r"^xin_p .*lna_input_transformer lp=([\d.]+)n n=([\d.]+)", handle.read(), re.M)
    with open(os.path.join(ROOT, "circuits", "lna_stage1.sp")) as handle:
        block = re.search(r"^xcin_p .*cap_cmim w=([\d.]+)u l=([\d.]+)u", handle.read(), re.M)
    if not coil or not block:
        raise MeasurementError("no input transformer or DC block in the circuit files")
    width, length = float(block.group(1)) * 1e-6, float(block.group(2)) * 1e-6
    farad = MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)
    return float(coil.group(2)), float(coil.group(1)) * 1e-9, farad


def formula(freq, gm1, turns, primary, cgs1=0.0):
    """Re(Yin) of the transformer-fed input device, first order when cgs1 is zero.

    With cgs1 = 0 this is (k/n)(1 + k/n) gm1 / (1 + j w gm1 Ls (1 - k^2)).
    """
    secondary = primary / turns ** 2
    ratio = COUPLING / turns
    omega = 2 * math.pi * freq
    device = gm1 + 1j * omega * cgs1
    series = 1j * omega * secondary * (1 - COUPLING ** 2)
    return np.real((1 + ratio) * (ratio * device + 1j * omega * cgs1) / (1 + series * device))


def measure(folder):
    turns, primary, block_farad = circuit_values()
    _, op = read_table(os.path.join(folder, "gm1.dat"), ["gm1", "cgs1"])
    gm1 = float(op["gm1"][0])
    cgs1 = float(op["cgs1"][0])
    freq, nodes = read_table(os.path.join(folder, "node_a.dat"))
    omega = 2 * math.pi * freq
    drive = nodes["v(xdut.rfin_p_die)"] - nodes["v(xdut.rfin_n_die)"]
    node_a = nodes["v(xdut.ap)"] - nodes["v(xdut.an)"]
    # both voltages are differential, so their ratio is the admittance of one half
    current = (drive - node_a) * 1j * omega * block_farad
    simulated = np.real(current / node_a)
    print(f"gm1 {gm1 * 1e3:.2f} mS, Cgs1 {cgs1 * 1e15:.1f} fF, n {turns}, Lp {primary * 1e9:.2f} nH,"
          f" DC block {block_farad * 1e12:.3f} pF")
    print("conductance per half in mS")
    print("freq_ghz  simulated_ms  formula_ms  with_cgs1_ms")
    for index in range(0, len(freq), 7):
        plain = formula(freq[index], gm1, turns, primary)
        full = formula(freq[index], gm1, turns, primary, cgs1)
        print(f"{freq[index] / 1e9:8.2f}  {simulated[index] * 1e3:12.2f}  {plain * 1e3:10.2f}  {full * 1e3:12.2f}")


if __name__ == "__main__":
    main_guard(measure)
