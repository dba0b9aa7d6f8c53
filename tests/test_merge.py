"""Known answers of the netlist preparation for simulation."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from merge_fingers import fold_bodies, merge  # noqa: E402

EXTRACTED = """\
X1 d g s vss sg13_lv_nmos l=0.13u ng=1 w=2u as=1p ad=1p ps=4u pd=4u
X2 s g d vss sg13_lv_nmos l=0.13u ng=1 w=2u as=2p ad=3p ps=5u pd=6u
X3 a b vss rppd l=10u w=1u
X4 b c vss rppd l=10u w=1u
X5 a c vss rppd l=10u w=1u
Cw1 body3 a 2e-16
Cw2 body3 b 2e-16
Cw3 body3 vss 4e-15
Cw4 body4 b 1e-16
Cw5 body4 c 1e-16
Cw6 body3 body4 8e-16
Cw7 body5 a 1e-16
Cw8 body5 c 1e-16
Cw9 body5 b 1e-16
Cw10 body5 vss 2e-15
Rfloat0 body3 0 1e15
Rfloat1 body4 0 1e15
Rfloat2 body5 0 1e15
"""


def capacitance(lines, first, second):
    """Sum the capacitors between two nodes."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields[0].startswith("C") and {fields[1], fields[2]} == {first, second}:
            total += float(fields[3])
    return total


def test_fingers_merge_with_swapped_ends():
    merged, fingers, devices = merge(EXTRACTED.splitlines())
    assert (fingers, devices) == (2, 1)
    assert "w=4e-06" in merged[0] and "as=4e-12" in merged[0] and "ad=3e-12" in merged[0]


def test_bodies_split_to_their_resistor_ends():
    folded, bodies = fold_bodies(EXTRACTED.splitlines())
    assert bodies == 3
    assert not [line for line in folded if line.startswith("Rfloat") or "body" in line]
    # body3 belongs to X3 (a, b), body5 to X5 (a, c) once X3 and X4 are taken
    assert capacitance(folded, "a", "vss") == pytest.approx(2e-15 + 1e-15)
    assert capacitance(folded, "b", "vss") == pytest.approx(2e-15)
    assert capacitance(folded, "c", "vss") == pytest.approx(1e-15)
    total = sum(float(line.split()[3]) for line in folded if line.startswith("C"))
    removed = 2e-16 / 2 + 2e-16 / 2 + 1e-16 / 2 + 1e-16 / 2 + 1e-16 / 2 + 1e-16 / 2
    assert total == pytest.approx(4e-15 + 2e-15 + 8e-16 + 6e-16 + 6e-16 - removed)


def test_body_without_resistor_fails():
    lines = ["Cw1 lost x 1e-16", "Rfloat0 lost 0 1e15", "X1 y z vss rppd l=1u w=1u"]
    with pytest.raises(ValueError, match="lost"):
        fold_bodies(lines)
