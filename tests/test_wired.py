"""Wire loads added to a copy of a block."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from wired import WiringError, subcircuit, wired  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BLOCK = """* a block
.subckt blk in out vdd vss
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.3p ad=0.3p ps=2u pd=2u ; the only device
xr1 vdd out vss rppd w=1u l=5u b=0
.ends blk
"""

WIRES = """* loads
.subckt blk_wires in out vss
cin in vss 3f
cout out
+ vss 5f
.ends blk_wires
"""


def test_loads_go_inside_the_block():
    text, loads = wired(BLOCK, WIRES, "blk")
    assert loads == 2
    ports, body = subcircuit(text, "blk")
    assert ports == ["in", "out", "vdd", "vss"]
    assert body[-1] == "xwires in out vss blk_wires"
    assert len(body) == 3
    wire_ports, wire_body = subcircuit(text, "blk_wires")
    assert wire_ports == ["in", "out", "vss"]
    assert wire_body == ["cin in vss 3f", "cout out vss 5f"]
    assert "xm1 out in vss vss sg13_lv_nmos" in text


def test_a_net_that_the_block_lacks_fails():
    with pytest.raises(WiringError, match="gate"):
        wired(BLOCK, WIRES.replace("blk_wires in out vss", "blk_wires in out gate vss"), "blk")


@pytest.mark.parametrize("wires", ["", WIRES.replace("blk_wires", "other_wires"),
                                   ".subckt blk_wires in vss\n.ends blk_wires\n",
                                   ".subckt blk_wires in vss\ncin in vss 3f\n"])
def test_missing_or_empty_loads_fail(wires):
    with pytest.raises(WiringError):
        wired(BLOCK, wires, "blk")


def test_a_block_without_its_ends_fails():
    with pytest.raises(WiringError):
        wired(BLOCK.replace(".ends blk", ""), WIRES, "blk")


@pytest.mark.parametrize("block", ["lna_stage1", "lna_driver", "lna_bias", "lna_trim"])
def test_every_block_has_loads_on_its_own_nets(tmp_path, block):
    output = tmp_path / f"{block}.sp"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wired.py"), block, str(output)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(ROOT, "circuits", f"{block}.sp")) as handle:
        devices = subcircuit(handle.read(), block)[1]
    assert subcircuit(output.read_text(), block)[1][:-1] == devices


def test_an_unknown_block_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wired.py"), "lna_none",
                             str(tmp_path / "out.sp")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()
