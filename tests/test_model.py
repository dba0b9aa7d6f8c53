"""Known answers of the model parameter extraction."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.results import MeasurementError, read_table
from model import parameters as extraction
from tests.conftest import ROOT, run_case

OMEGA = 2 * math.pi * extraction.F0


def near(value, rel):
    # Compare by relative error alone, because pytest.approx also allows 1e-12
    # absolute by default, which would pass any wrong capacitance or delay.
    return pytest.approx(value, rel=rel, abs=0)


def stamp(y, index, source, sink, plus, minus, gain):
    """Add a current gain V(plus, minus) that leaves node source and enters node sink."""
    for row, row_sign in ((source, 1), (sink, -1)):
        for column, column_sign in ((plus, 1), (minus, -1)):
            if row is not None and column is not None:
                y[index[row], index[column]] += row_sign * column_sign * gain


def passive(first, second, admittance):
    return (first, second, first, second, admittance)


def mirrored(nodes, elements):
    """Node admittances of two equal halves, with the nodes in (p, n) pairs."""
    y = np.zeros((2 * len(nodes), 2 * len(nodes)), dtype=complex)
    for side in (0, 1):
        index = {name: 2 * position + side for position, name in enumerate(nodes)}
        for element in elements:
            stamp(y, index, *element)
    return y


def linear(gm, tau):
    return gm * (1 - 1j * OMEGA * tau)


def delayed(gm, tau):
    return gm * np.exp(-1j * OMEGA * tau)


# first stage, from the equations of the model

STAGE1 = {
    "c_rfin": 4e-15, "c_in": 0.72e-12, "c_a": 28e-15, "g_a": 0.09e-3,
    "c_gs1": 97e-15, "c_gd1": 52e-15, "c_b": 21e-15,
    "gm1": 27.5e-3, "tau_m1": 0.78e-12, "gds1": 2.4e-3, "c_ds1": 19e-15, "gmb1": 3.4e-3,
    "c_s": 61e-15, "gm3": 0.77e-3, "c_gd3": 4.1e-15, "g_g3": 0.16e-3, "c_g3": 18e-15,
    "gm2": 25e-3, "tau_m2": 0.62e-12, "gds2": 1.3e-3, "c_ds2": 16e-15,
    "g_x": 0.064e-3, "c_x": 154e-15, "c_y": 84e-15, "r_l": 79.6, "c_r": 14.6e-15,
}


def stage1_matrix(p, transfer):
    def c(value):
        return 1j * OMEGA * value

    elements = [
        passive("rfin", None, c(p["c_rfin"])),
        passive("rfin", "a", c(p["c_in"])),
        passive("a", None, p["g_a"] + c(p["c_a"])),
        passive("a", "s", c(p["c_gs1"])),
        passive("a", "x", c(p["c_gd1"])),
        passive("a", "g3", c(p["c_b"])),
        ("x", "s", "a", "s", transfer(p["gm1"], p["tau_m1"])),
        ("x", "s", "s", None, -p["gmb1"]),
        passive("x", "s", p["gds1"] + c(p["c_ds1"])),
        passive("s", None, c(p["c_s"])),
        passive("g3", None, p["g_g3"] + c(p["c_g3"])),
        passive("x", "g3", c(p["c_gd3"])),
        ("x", None, "g3", None, p["gm3"]),
        passive("x", None, p["g_x"] + c(p["c_x"])),
        ("y", "x", "x", None, -transfer(p["gm2"], p["tau_m2"])),
        passive("y", "x", p["gds2"] + c(p["c_ds2"])),
        passive("y", None, c(p["c_y"])),
        passive("r", None, 1 / p["r_l"] + c(p["c_r"])),
    ]
    return mirrored(extraction.STAGE1_NODES, elements)


def test_stage1_gives_back_every_element():
    found = extraction.stage1_parameters(extraction.differential(stage1_matrix(STAGE1, linear)))
    assert sorted(found) == sorted(STAGE1)
    for name, value in STAGE1.items():
        assert found[name] == near(value, 1e-9), name


# driver, from a real ngspice run of tests/cases/model_driver_known.sp

# The deck bridges DP and DN with 10 fF, which the half circuit sees doubled
# at D, so c_d is 190 fF for the 170 fF to ground.
DRIVER = {
    "c_4": 1.2e-12, "c_yd": 7e-15, "c_g": 140e-15, "g_g": 0.25e-3, "c_gds": 40e-15,
    "gm_s": 32e-3, "g_m": 4e-3, "c_m": 260e-15, "gm_c": 48e-3, "gds_c": 2.5e-3,
    "c_ds_c": 27e-15, "c_d": 190e-15, "g_d": 0.05e-3, "tau_s": 0.0, "tau_c": 0.0,
}


@pytest.fixture(scope="module")
def driver_run(tmp_path_factory):
    return run_case("model_driver_known.sp", tmp_path_factory.mktemp("driver"))


def driver_from(folder):
    freq, y = extraction.admittances(folder, "driver", 2 * len(extraction.DRIVER_NODES))
    return extraction.driver_parameters(extraction.differential(extraction.at_f0(freq, y)))


def test_driver_gives_back_every_element(driver_run):
    found = driver_from(driver_run)
    assert sorted(found) == sorted(DRIVER)
    for name, value in DRIVER.items():
        print(f"{name}: {found[name]:.4g} for {value:.4g}")
        if name.startswith("tau"):
            assert abs(found[name]) < 1e-15, name  # a VCCS has no delay
        else:
            assert found[name] == near(value, 0.01), name


# delays of a true time lag

def driver_matrix(p, transfer):
    def c(value):
        return 1j * OMEGA * value

    elements = [
        passive("y", "g", c(p["c_4"])),
        passive("y", None, c(p["c_yd"])),
        passive("g", None, p["g_g"] + c(p["c_g"])),
        passive("g", "m", c(p["c_gds"])),
        ("m", None, "g", None, transfer(p["gm_s"], p["tau_s"])),
        passive("m", None, p["g_m"] + c(p["c_m"])),
        ("d", "m", "m", None, -transfer(p["gm_c"], p["tau_c"])),
        passive("d", "m", p["gds_c"] + c(p["c_ds_c"])),
        passive("d", None, p["g_d"] + c(p["c_d"])),
    ]
    return mirrored(extraction.DRIVER_NODES, elements)


@pytest.mark.parametrize("tau", [0.7e-12, -0.7e-12])
def test_a_lag_gives_a_positive_delay(tau):
    stage1 = dict(STAGE1, tau_m1=tau, tau_m2=0.8 * tau)
    found = extraction.stage1_parameters(extraction.differential(stage1_matrix(stage1, delayed)))
    for name, value in stage1.items():
        assert found[name] == near(value, 0.01), name

    driver = dict(DRIVER, tau_s=0.9 * tau, tau_c=1.1 * tau)
    found = extraction.driver_parameters(extraction.differential(driver_matrix(driver, delayed)))
    for name, value in driver.items():
        assert found[name] == near(value, 0.01), name


# coils and package

COILS = {
    "l_pri": 2.5e-9, "r_pri": 10.2, "l_sec": 0.9e-9, "r_sec": 3.6, "k_in": -0.68,
    "l_load": 2.9e-9, "r_load": 12.8, "k_load": -0.64,
    "l_half": 2.3e-9, "r_half": 9.5, "l_out": 8.0e-9, "r_out": 32.0,
    "k_halves": -0.5, "k_balun": 0.4,
}


def coil_matrix(p):
    port = {name: index for index, name in enumerate(extraction.COIL_PORTS)}
    z = np.zeros((len(port), len(port)), dtype=complex)

    def winding(name, inductance, resistance):
        z[port[name], port[name]] = resistance + 1j * OMEGA * inductance

    def mutual(first, second, coupling, first_inductance, second_inductance):
        term = 1j * OMEGA * coupling * math.sqrt(first_inductance * second_inductance)
        z[port[first], port[second]] = z[port[second], port[first]] = term

    for side in ("p", "n"):
        winding("a" + side, p["l_pri"], p["r_pri"])
        winding("s" + side, p["l_sec"], p["r_sec"])
        mutual("a" + side, "s" + side, p["k_in"], p["l_pri"], p["l_sec"])
        winding("y" + side, p["l_load"], p["r_load"])
        winding("d" + side, p["l_half"], p["r_half"])
    winding("out", p["l_out"], p["r_out"])
    mutual("yp", "yn", p["k_load"], p["l_load"], p["l_load"])
    mutual("dp", "dn", p["k_halves"], p["l_half"], p["l_half"])
    mutual("dp", "out", p["k_balun"], p["l_half"], p["l_out"])
    mutual("dn", "out", -p["k_balun"], p["l_half"], p["l_out"])
    return np.linalg.inv(z)


@pytest.mark.parametrize("sign", [1, -1])
def test_coils_give_back_inductance_loss_and_coupling(sign):
    coils = {name: sign * value if name.startswith("k_") else value
             for name, value in COILS.items()}
    found = extraction.coil_parameters(coil_matrix(coils))
    assert sorted(found) == sorted(coils)
    for name, value in coils.items():
        assert found[name] == near(value, 1e-6), name


def test_unequal_windings_are_refused():
    z = np.linalg.inv(coil_matrix(COILS))
    z[extraction.COIL_PORTS.index("an"), extraction.COIL_PORTS.index("an")] *= 1.05
    with pytest.raises(MeasurementError):
        extraction.coil_parameters(np.linalg.inv(z))


def test_package_gives_back_wire_and_pad():
    values = {"rfin": (1.1e-9, 4.2, 36e-15), "rfout": (0.9e-9, 3.8, 41e-15),
              "rfgnd": (1.3e-9, 4.6, 29e-15)}
    index = {name: position for position, name in enumerate(extraction.PACKAGE_PORTS)}
    y = np.zeros((len(index), len(index)), dtype=complex)
    for pin, (inductance, resistance, pad) in values.items():
        stamp(y, index, *passive(pin, f"{pin}_die", 1 / (resistance + 1j * OMEGA * inductance)))
        stamp(y, index, *passive(f"{pin}_die", None, 1j * OMEGA * pad))
    found = extraction.package_parameters(y)
    for pin, (inductance, resistance, pad) in values.items():
        assert found[f"l_bond_{pin}"] == near(inductance, 1e-9)
        assert found[f"r_bond_{pin}"] == near(resistance, 1e-9)
        assert found[f"c_pad_{pin}"] == near(pad, 1e-9)


# operating point of the devices

def write_devices(path, currents):
    names, values = [], []
    for device, current in currents.items():
        names += [f"id_{device}", f"gm_{device}", f"sid_{device}"]
        values += [current, 25e-3, 4e-22]
    with open(path, "w") as handle:
        handle.write(" ".join(["vdd"] + names) + "\n")
        handle.write(" ".join(f"{value:.8e}" for value in [1.2] + values) + "\n")
    return str(path)


CURRENTS = {"m1": 2.75e-3, "m2": 2.7e-3, "m3": -0.06e-3, "ms": 4.6e-3, "mc": 4.6e-3}


def test_devices_give_back_current_and_noise(tmp_path):
    found = extraction.device_parameters(write_devices(tmp_path / "devices.dat", CURRENTS))
    assert found["id_m1"] == near(2.75e-3, 1e-6)
    assert found["id_ms"] == near(4.6e-3, 1e-6)
    assert found["vn_m1"] == near(8e-10, 1e-6)
    assert found["in_m3"] == near(2e-11, 1e-6)


# missing and garbled inputs

def remove_line(path, number):
    with open(path) as handle:
        lines = handle.readlines()
    del lines[number]
    with open(path, "w") as handle:
        handle.writelines(lines)


def garble_line(path, number):
    with open(path) as handle:
        lines = handle.readlines()
    lines[number] = lines[number].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)


def missing_file(folder):
    os.remove(os.path.join(folder, "driver_3.dat"))


def non_numeric_line(folder):
    garble_line(os.path.join(folder, "driver_5.dat"), 2)


def no_point_at_f0(folder):
    for node in range(1, 9):
        remove_line(os.path.join(folder, f"driver_{node}.dat"), 2)


def one_sweep_short(folder):
    remove_line(os.path.join(folder, "driver_7.dat"), 3)


@pytest.mark.parametrize("damage", [missing_file, non_numeric_line, no_point_at_f0,
                                    one_sweep_short])
def test_damaged_driver_run_is_refused(driver_run, tmp_path, damage):
    folder = str(tmp_path / "driver")
    shutil.copytree(driver_run, folder)
    damage(folder)
    with pytest.raises(MeasurementError) as error:
        driver_from(folder)
    print(f"{damage.__name__}: {error.value}")


def test_device_without_current_is_refused(tmp_path):
    path = write_devices(tmp_path / "devices.dat", dict(CURRENTS, ms=0.0))
    with pytest.raises(MeasurementError):
        extraction.device_parameters(path)


@pytest.mark.parametrize("gm1", [0.0, -27.5e-3])
def test_checked_refuses_a_dead_input_device(gm1):
    assert extraction.checked(dict(STAGE1)) == STAGE1
    with pytest.raises(MeasurementError):
        extraction.checked(dict(STAGE1, gm1=gm1))


# compiled model, input bond wire and pad alone

def test_model_input_is_bond_wire_and_pad(ngspice, tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")

    # compile the model into the run folder and load it at start-up
    osdi = tmp_path / "unawideband.osdi"
    source = os.path.join(ROOT, "model", "unawideband.va")
    result = subprocess.run(["openvaf", source, "-o", str(osdi)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")

    # compare with 3 ohm and 1.2 nH in series with 60 fF
    folder = ngspice("model_input_pad.sp")
    freq, vectors = read_table(os.path.join(folder, "input.dat"), ["zin"])
    expected = 3.0 + 1j * OMEGA * 1.2e-9 + 1 / (1j * OMEGA * 60e-15)
    print(f"input impedance {vectors['zin'][0]:.4f} ohm for {expected:.4f} ohm")
    assert freq[0] == near(extraction.F0, 1e-6)
    assert vectors["zin"][0].real == near(expected.real, 1e-3)
    assert vectors["zin"][0].imag == near(expected.imag, 1e-3)
