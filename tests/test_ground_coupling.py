"""Tests of flow/ground_coupling.py on small extracted netlists."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import ground_coupling as gc  # noqa: E402

CELL = """* autir_cal, extracted by Magic
.subckt autir_cal clk trim[5] VDD VSS
X0 VDD clk trim[5] VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VSS clk trim[5] VSS sg13_lv_nmos w=0.74u l=0.13u
Rfloat0 net_1_2 0 1e15
C0 clk trim[5] 2.5e-17
C1 trim[5] VSS 1.1e-16
C2 VDD clk 3e-18
C3 net_1_2 clk 1f
.ends autir_cal
"""


def test_coupling_grounded_rest_kept():
    out, moved, kept = gc.ground(CELL.splitlines())
    assert (moved, kept) == (2, 2)
    assert "C0a clk VSS 2.5e-17" in out and "C0b trim[5] VSS 2.5e-17" in out
    assert "C3a net_1_2 VSS 1f" in out and "C3b clk VSS 1f" in out
    assert "C1 trim[5] VSS 1.1e-16" in out and "C2 VDD clk 3e-18" in out
    assert [l for l in out if l[:1] != "C"] == [l for l in CELL.splitlines() if l[:1] != "C"]


def test_unread_capacitor_fails():
    with pytest.raises(ValueError, match="can't read"):
        gc.ground(CELL.replace("C0 clk trim[5] 2.5e-17", "C0 clk trim[5] 2.5e-17 m=2").splitlines())


def test_missing_ground_port_fails():
    with pytest.raises(ValueError, match="no port VSS"):
        gc.ground(CELL.replace("VDD VSS\n", "VDD GND\n", 1).splitlines())


def test_continuation_fails():
    with pytest.raises(ValueError, match="continuation"):
        gc.ground(CELL.replace("X1 VSS clk trim[5] VSS", "X1 VSS clk trim[5] VSS\n+").splitlines())
