"""Q and coupling of every lumped winding at 6.5 GHz."""

import math
import os

import pytest

from measure.results import read_table

OMEGA = 2 * math.pi * 6.5e9

WINDINGS = ["z_primary", "z_secondary", "z_load", "z_balun", "z_balun_secondary", "z_wire"]

# (mutual term, first winding, second winding)
COUPLINGS = [
    ("m_transformer", "z_primary", "z_secondary"),
    ("m_load", "z_load", "z_load"),
    ("m_balun_primary", "z_balun", "z_balun"),
    ("m_balun_secondary", "z_balun", "z_balun_secondary"),
]


@pytest.fixture(scope="module")
def impedances(tmp_path_factory):
    from tests.conftest import run_case
    folder = run_case("lumped_q.sp", tmp_path_factory.mktemp("lumped"))
    _, vectors = read_table(os.path.join(folder, "lumped.dat"))
    return {name: complex(values[0]) for name, values in vectors.items()}


@pytest.mark.parametrize("winding", WINDINGS)
def test_q_is_10_at_6g5(impedances, winding):
    impedance = impedances[winding]
    print(f"{winding}: Q = {impedance.imag / impedance.real:.4f}")
    assert impedance.imag / impedance.real == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("mutual, first, second", COUPLINGS)
def test_coupling_is_0p7_at_6g5(impedances, mutual, first, second):
    inductance = math.sqrt(impedances[first].imag * impedances[second].imag) / OMEGA
    coupling = impedances[mutual].imag / OMEGA / inductance
    print(f"{mutual}: k = {coupling:.4f}")
    assert coupling == pytest.approx(0.7, rel=0.01)


def test_bond_wire_is_1nh(impedances):
    assert impedances["z_wire"].imag / OMEGA == pytest.approx(1e-9, rel=0.01)
