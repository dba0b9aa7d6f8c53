"""Model parameters from block simulations."""

import math
import os

import numpy as np

from measure.results import MeasurementError, read_table

F0 = 6.5e9

# port pairs (p, n) of each fixture, in the order of its half circuit
STAGE1_NODES = ["rfin", "a", "s", "x", "g3", "y", "r"]
DRIVER_NODES = ["y", "g", "m", "d"]
COIL_PORTS = ["ap", "an", "sp", "sn", "yp", "yn", "dp", "dn", "out"]
PACKAGE_PORTS = ["rfin", "rfin_die", "rfout", "rfout_die", "rfgnd", "rfgnd_die"]
DEVICES = ["m1", "m2", "m3", "ms", "mc"]

# devices whose bias current limits the model's swing
COMPRESSING = ["m1", "ms"]

# nodes that each fixture drives, one run a node
FIXTURE_NODES = {"stage1": 2 * len(STAGE1_NODES), "driver": 2 * len(DRIVER_NODES),
                 "coils": len(COIL_PORTS) + len(PACKAGE_PORTS)}


def admittances(folder, name, count):
    """Frequencies and node admittance matrices of a fixture that drove one node at a time.

    Run j drives node j with 1 V and holds the rest. The current into the
    block at node k is the negative of the current through its source.
    """
    names = [f"i(vnode{node})" for node in range(1, count + 1)]
    y = None
    for column in range(count):
        freq, vectors = read_table(os.path.join(folder, f"{name}_{column + 1}.dat"), names)
        if y is None:
            y = np.zeros((len(freq), count, count), dtype=complex)
            sweep = freq
        elif len(freq) != len(sweep) or np.abs(freq - sweep).max() > 1e-6 * sweep.max():
            raise MeasurementError(f"{name}_{column + 1}.dat has another sweep")
        for row in range(count):
            y[:, row, column] = -vectors[names[row]]
    return sweep, y


def at_f0(freq, matrices):
    """The matrix of the point at F0, which every fixture sweeps."""
    index = int(np.argmin(np.abs(np.asarray(freq) - F0)))
    if abs(freq[index] - F0) > 1e-6 * F0:
        raise MeasurementError(f"no point at {F0:.4g} Hz")
    return matrices[index]


def differential(y):
    """Half-circuit admittances of a fixture whose ports come in (p, n) pairs.

    A differential drive of +v on p and -v on n gives the current
    (Y[pp] - Y[pn]) v at p and its negative at n. The two halves are
    averaged.
    """
    pairs = y.shape[0] // 2
    half = np.zeros((pairs, pairs), dtype=complex)
    for row in range(pairs):
        for column in range(pairs):
            p_row, n_row = 2 * row, 2 * row + 1
            p_column, n_column = 2 * column, 2 * column + 1
            half[row, column] = 0.5 * (y[p_row, p_column] - y[p_row, n_column]
                                       + y[n_row, n_column] - y[n_row, p_column])
    return half


def lookup(matrix, nodes):
    """Entry of a matrix by the names of its row and column nodes."""
    index = {name: position for position, name in enumerate(nodes)}

    def entry(row, column):
        return matrix[index[row], index[column]]

    return entry


def stage1_parameters(y, omega=2 * math.pi * F0):
    """Named quantities of the first stage's half circuit from its node admittances.

    A device's transconductance lags by its delay tau, gm (1 - j w tau),
    which holds the non-quasi-static charge and the gate resistance.
    """
    entry = lookup(y, STAGE1_NODES)
    p = {}

    # input network and the gate of M1
    p["c_in"] = -entry("rfin", "a").imag / omega
    p["c_rfin"] = entry("rfin", "rfin").imag / omega - p["c_in"]
    p["c_gs1"] = -entry("a", "s").imag / omega
    p["c_gd1"] = -entry("a", "x").imag / omega
    p["c_b"] = -entry("a", "g3").imag / omega
    p["c_a"] = entry("a", "a").imag / omega - p["c_in"] - p["c_gs1"] - p["c_gd1"] - p["c_b"]
    p["g_a"] = entry("a", "a").real

    # M1 from its source node
    p["gm1"] = -entry("s", "a").real
    p["tau_m1"] = (entry("s", "a").imag + omega * p["c_gs1"]) / (omega * p["gm1"])
    p["gds1"] = -entry("s", "x").real
    p["c_ds1"] = -entry("s", "x").imag / omega
    p["gmb1"] = entry("s", "s").real - p["gm1"] - p["gds1"]
    p["c_s"] = (entry("s", "s").imag / omega + p["gm1"] * p["tau_m1"]
                - p["c_gs1"] - p["c_ds1"])

    # M3 through CB, and the cascode M2
    p["gm3"] = entry("x", "g3").real
    p["c_gd3"] = -entry("g3", "x").imag / omega
    p["g_g3"] = entry("g3", "g3").real
    p["c_g3"] = entry("g3", "g3").imag / omega - p["c_b"] - p["c_gd3"]
    p["gds2"] = -entry("x", "y").real
    p["c_ds2"] = -entry("x", "y").imag / omega
    p["gm2"] = -entry("y", "x").real - p["gds2"]
    p["tau_m2"] = (entry("y", "x").imag + omega * p["c_ds2"]) / (omega * p["gm2"])

    # nodes X, Y and R
    p["g_x"] = entry("x", "x").real - p["gds1"] - p["gm2"] - p["gds2"]
    p["c_x"] = (entry("x", "x").imag / omega + p["gm2"] * p["tau_m2"]
                - p["c_gd1"] - p["c_gd3"] - p["c_ds1"] - p["c_ds2"])
    p["c_y"] = entry("y", "y").imag / omega - p["c_ds2"]
    p["r_l"] = 1.0 / entry("r", "r").real
    p["c_r"] = entry("r", "r").imag / omega
    return p


def driver_parameters(y, omega=2 * math.pi * F0):
    """Named quantities of the driver's half circuit from its node admittances."""
    entry = lookup(y, DRIVER_NODES)
    p = {}

    # C4 and the gate of Ms
    p["c_4"] = -entry("g", "y").imag / omega
    p["c_yd"] = entry("y", "y").imag / omega - p["c_4"]
    p["c_gds"] = -entry("g", "m").imag / omega
    p["c_g"] = entry("g", "g").imag / omega - p["c_4"] - p["c_gds"]
    p["g_g"] = entry("g", "g").real

    # Ms and its cascode Mc
    p["gm_s"] = entry("m", "g").real
    p["tau_s"] = -(entry("m", "g").imag + omega * p["c_gds"]) / (omega * p["gm_s"])
    p["gds_c"] = -entry("m", "d").real
    p["c_ds_c"] = -entry("m", "d").imag / omega
    p["gm_c"] = -entry("d", "m").real - p["gds_c"]
    p["tau_c"] = (entry("d", "m").imag + omega * p["c_ds_c"]) / (omega * p["gm_c"])

    # nodes M and D
    p["g_m"] = entry("m", "m").real - p["gm_c"] - p["gds_c"]
    p["c_m"] = (entry("m", "m").imag / omega + p["gm_c"] * p["tau_c"]
                - p["c_gds"] - p["c_ds_c"])
    p["g_d"] = entry("d", "d").real - p["gds_c"]
    p["c_d"] = entry("d", "d").imag / omega - p["c_ds_c"]
    return p


def coil_parameters(y, omega=2 * math.pi * F0):
    """Inductance, series loss and coupling of every coil, from open-circuit impedances.

    Each winding's current is taken flowing in from the node that names it,
    so a coupling is negative where a rise at one node pulls the other down.
    """
    entry = lookup(np.linalg.inv(y), COIL_PORTS)

    def winding(name):
        return entry(name, name).imag / omega, entry(name, name).real

    def coupling(first, second):
        return entry(first, second).imag / omega / math.sqrt(
            entry(first, first).imag * entry(second, second).imag / omega ** 2)

    p = {}
    p["l_pri"], p["r_pri"] = winding("ap")
    p["l_sec"], p["r_sec"] = winding("sp")
    p["k_in"] = coupling("ap", "sp")
    p["l_load"], p["r_load"] = winding("yp")
    p["k_load"] = coupling("yp", "yn")
    p["l_half"], p["r_half"] = winding("dp")
    p["l_out"], p["r_out"] = winding("out")
    p["k_halves"] = coupling("dp", "dn")
    p["k_balun"] = coupling("dp", "out")

    # the model gives the n half the mirror image of the p half
    for first, second in (("ap", "an"), ("sp", "sn"), ("yp", "yn"), ("dp", "dn")):
        if abs(entry(first, first) - entry(second, second)) > 0.01 * abs(entry(first, first)):
            raise MeasurementError(f"the windings at {first} and {second} differ")
    if abs(entry("dp", "out") + entry("dn", "out")) > 0.01 * abs(entry("dp", "out")):
        raise MeasurementError("the balun halves couple unequally to its output")
    return p


def package_parameters(y, omega=2 * math.pi * F0):
    """Bond wire and pad of the input, output and output-ground pins."""
    entry = lookup(y, PACKAGE_PORTS)
    p = {}
    for pin in ("rfin", "rfout", "rfgnd"):
        die = f"{pin}_die"
        wire = -1.0 / entry(pin, die)
        p[f"l_bond_{pin}"] = wire.imag / omega
        p[f"r_bond_{pin}"] = wire.real
        p[f"c_pad_{pin}"] = (entry(die, die) + entry(pin, die)).imag / omega
    return p


def device_parameters(path):
    """Bias current and channel noise of each signal device at its operating point."""
    names = [f"{quantity}_{device}" for device in DEVICES for quantity in ("id", "gm", "sid")]
    _, vectors = read_table(path, names)
    p = {}
    for device in DEVICES:
        current = abs(float(vectors[f"id_{device}"][0]))
        gm = float(vectors[f"gm_{device}"][0])
        noise = float(vectors[f"sid_{device}"][0])
        if current <= 0 or gm <= 0 or noise <= 0:
            raise MeasurementError(f"{path}: {device} has no current, gm or channel noise")
        if device in COMPRESSING:
            p[f"id_{device}"] = current
        p[f"in_{device}"] = math.sqrt(noise)
    p["vn_m1"] = p.pop("in_m1") / float(vectors["gm_m1"][0])
    return p


# quantities that must come out positive in a working circuit
POSITIVE = ["c_in", "c_gs1", "c_b", "c_a", "gm1", "c_s", "gm3", "gm2", "c_x", "c_g3",
            "c_y", "r_l", "c_4", "c_g", "g_g", "gm_s", "gm_c", "c_m", "c_d",
            "l_pri", "r_pri", "l_sec", "r_sec", "l_load", "r_load", "l_half", "r_half",
            "l_out", "r_out", "l_bond_rfin", "r_bond_rfin", "c_pad_rfin",
            "l_bond_rfout", "r_bond_rfout", "c_pad_rfout",
            "l_bond_rfgnd", "r_bond_rfgnd", "c_pad_rfgnd"]


def checked(parameters):
    """Refuse a parameter set with a non-finite value or a sign that no working circuit gives."""
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
    wrong = [name for name in POSITIVE if name in parameters and parameters[name] <= 0]
    if wrong:
        raise MeasurementError("model parameters not positive: " + ", ".join(
            f"{name} = {parameters[name]:.4g}" for name in wrong))
    return parameters


def all_parameters(folder):
    """Every model parameter from the result files of the block runs in a folder."""
    parameters = {}
    freq, y = admittances(folder, "stage1", FIXTURE_NODES["stage1"])
    parameters.update(stage1_parameters(differential(at_f0(freq, y))))
    freq, y = admittances(folder, "driver", FIXTURE_NODES["driver"])
    parameters.update(driver_parameters(differential(at_f0(freq, y))))
    freq, y = admittances(folder, "coils", FIXTURE_NODES["coils"])
    y = at_f0(freq, y)
    coils = len(COIL_PORTS)
    parameters.update(coil_parameters(y[:coils, :coils]))
    parameters.update(package_parameters(y[coils:, coils:]))
    parameters.update(device_parameters(os.path.join(folder, "devices.dat")))
    return checked(parameters)
