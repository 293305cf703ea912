"""Tests of flow/netlist_to_spice.py on small structural netlists (the kit's cell SPICE from
$PDK_ROOT, as the script reads it)."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import netlist_to_spice as n2s  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
pytestmark = pytest.mark.skipif(not KIT.exists(), reason="needs the kit's standard-cell SPICE under $PDK_ROOT")

HEAD = """module autir_cal (cal, clk, cmp, dout, en, valid, trim);
 output cal;
 input clk;
 input cmp;
 output dout;
 input en;
 output valid;
 output [5:0] trim;
 wire _001_;
 wire \\q[0] ;
"""
TIES = "".join(f" sg13g2_tielo t{i} (.L_LO(trim[{i}]));\n" for i in range(6)) + \
    " sg13g2_tielo tv (.L_LO(valid));\n sg13g2_tielo tc (.L_LO(cal));\n"


def write(tmp_path, body):
    p = tmp_path / "n.v"
    p.write_text(HEAD + TIES + body + "endmodule\n")
    return p


def test_cells_in_kit_pin_order(tmp_path):
    body = (" sg13g2_dfrbpq_1 \\r$_DFF_  (.RESET_B(en), .D(cmp), .Q(\\q[0] ), .CLK(clk));\n"
            " sg13g2_inv_1 _5_ (.A(\\q[0] ), .Y(_001_));\n"
            " sg13g2_buf_1 _6_ (.A(_001_), .X(dout));\n")
    _, lines, counts = n2s.convert(write(tmp_path, body), KIT)
    ff = next(l for l in lines if l.endswith("sg13g2_dfrbpq_1")).split()
    # kit order: Q CLK D RESET_B VDD VSS
    assert ff[1:] == ["n_q_0_", "clk", "cmp", "en", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert ff[0] == "Xr__DFF_"
    buf = next(l for l in lines if l.endswith("sg13g2_buf_1")).split()
    assert buf[1:3] == ["dout", "n__001_"]
    assert counts["sg13g2_tielo"] == 8


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="not in the kit"):
        n2s.convert(write(tmp_path, " nokit_inv_1 x (.A(cmp), .Y(dout));\n"), KIT)


def test_assign_fails(tmp_path):
    with pytest.raises(ValueError, match="unrecognised"):
        n2s.convert(write(tmp_path, " assign dout = cmp;\n"), KIT)


def test_constant_fails(tmp_path):
    with pytest.raises(ValueError, match="constant"):
        n2s.convert(write(tmp_path, " sg13g2_buf_1 b (.A(1'b0), .X(dout));\n"), KIT)


def test_unconnected_input_fails(tmp_path):
    with pytest.raises(ValueError, match="input pin A is not connected"):
        n2s.convert(write(tmp_path, " sg13g2_buf_1 b (.A(), .X(dout));\n"), KIT)


def test_unconnected_output_floats(tmp_path):
    body = (" sg13g2_dfrbp_1 r (.RESET_B(en), .D(cmp), .Q(dout), .Q_N(), .CLK(clk));\n")
    _, lines, _ = n2s.convert(write(tmp_path, body), KIT)
    assert "nc_1" in next(l for l in lines if l.endswith("sg13g2_dfrbp_1")).split()


def test_wrong_ports_fail(tmp_path):
    p = tmp_path / "n.v"
    p.write_text(HEAD.replace(" output valid;\n", "") .replace("valid, ", "") + "endmodule\n")
    with pytest.raises(ValueError, match="ports"):
        n2s.convert(p, KIT)


def test_layout_names(tmp_path, monkeypatch):
    """--layout: the same cells as .subckt autir_cal with the layout's pin and supply names
    (6_final.gds: trim[5] .. trim[0], VDD, VSS); without it, the committed file's names."""
    body = (" sg13g2_dfrbpq_1 r (.RESET_B(en), .D(cmp), .Q(dout), .CLK(clk));\n")
    netlist = write(tmp_path, body)
    monkeypatch.setenv("PDK_ROOT", str(KIT.parents[4]))
    plain, named = tmp_path / "plain.spice", tmp_path / "named.spice"
    assert n2s.main([str(netlist), str(plain)]) == 0
    assert n2s.main(["--layout", str(netlist), str(named)]) == 0
    plain_text, named_text = plain.read_text(), named.read_text()
    assert (".subckt autir_cal_cells clk en cmp t5 t4 t3 t2 t1 t0 cal valid dout vdd vss"
            in plain_text.splitlines())
    assert (".subckt autir_cal clk en cmp trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] "
            "cal valid dout VDD VSS" in named_text.splitlines())
    assert named_text.rstrip().endswith(".ends autir_cal")
    ff = next(l for l in named_text.splitlines() if l.endswith("sg13g2_dfrbpq_1")).split()
    assert ff[1:] == ["dout", "clk", "cmp", "en", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    tie = next(l for l in named_text.splitlines() if l.startswith("Xt5 ")).split()
    assert tie[1:] == ["trim[5]", "VDD", "VSS", "sg13g2_tielo"]
    # the cells are the same, name for name
    cells = [l for l in plain_text.splitlines() if l.startswith("X")]
    renamed = [l for l in named_text.splitlines() if l.startswith("X")]
    back = {"VDD": "vdd", "VSS": "vss", **{f"trim[{i}]": f"t{i}" for i in range(6)}}
    assert [" ".join(back.get(w, w) for w in l.split()) for l in renamed] == cells
