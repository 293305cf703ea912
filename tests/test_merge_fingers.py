"""Tests of layout/merge_fingers.py (parallel fingers of an extracted cell into one device)."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=8u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=8u l=0.13u pre_layout=0
X6 a b cap_cmim l=16u w=16u
Cw0 a g 1.5e-15
.ends
"""


def merged(tmp_path, text=NETLIST):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(text)
    subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], check=True,
                   capture_output=True)
    return dst.read_text().splitlines()


def params(line):
    return dict(w.split("=", 1) for w in line.split()[6:])


def test_fingers_either_way_round_become_one_device(tmp_path):
    lines = merged(tmp_path)
    mos = [x for x in lines if "sg13_lv_nmos" in x]
    assert len(mos) == 3
    main = params(mos[0])
    assert mos[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert main["w"] == "15u" and main["ng"] == "3" and main["l"] == "0.13u"
    # areas and perimeters summed by net: a has 1.7 + 0.95 + 0.95, b 0.95 + 0.95 + 1.7
    assert float(main["ad"][:-1]) == pytest.approx(3.6)
    assert float(main["as"][:-1]) == pytest.approx(3.6)
    assert float(main["pd"][:-1]) == pytest.approx(21.44)
    # another gate: its own device; the two shorted dummies one
    assert params(mos[1])["ng"] == "1"
    dummy = params(mos[2])
    assert mos[2].split()[1:5] == ["vss"] * 4
    assert dummy["w"] == "16u" and dummy["ng"] == "2"


def test_everything_else_is_copied(tmp_path):
    lines = merged(tmp_path)
    for keep in ("X6 a b cap_cmim l=16u w=16u", "Cw0 a g 1.5e-15", ".ends",
                 ".subckt cell a b g vss"):
        assert keep in lines


def test_a_device_it_cannot_read_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        merged(tmp_path, NETLIST.replace("w=8u l=0.13u", "w=8u l=0.13u m=2", 1))


SCHEMATIC = """* cell, schematic
.subckt cell a b g vss
XMAIN b g a vss sg13_lv_nmos w=15u l=0.13u ng=3
XSIDE a b vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XDUM vss vss vss vss sg13_lv_nmos w=16u l=0.13u ng=2
.ends
"""


def test_devices_take_their_schematic_names(tmp_path):
    sch = tmp_path / "cell.spice"
    sch.write_text(SCHEMATIC)
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst), str(sch)], check=True,
                   capture_output=True)
    names = [x.split()[0] for x in dst.read_text().splitlines() if "sg13_lv_nmos" in x]
    # the main device matches with drain and source either way round; the dummy keeps its name
    assert names == ["XMAIN", "XSIDE", "X4"]
