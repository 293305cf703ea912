"""Tests of measure/datasheet.py's parsing on a small made-up run (values.csv, run folders,
configuration), written here into a temporary folder."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import datasheet as ds  # noqa: E402

VALUES = """row,where,value,unit,netlist
gain,typ,23.9,dB,configured
gain,slow,22.7,dB,configured
q10,typ,49.1,fC,schematic
q10,slow,27.8,fC,schematic
seeds,typ sample 1,0.0,,schematic
seeds,typ sample 2,1.0,,schematic
"""

CORNERS = [{"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25},
           {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 85}]

EXTRACTED_CELLS = """* The cells of bench lna
* squarer, extracted by the project
* squarer
.subckt squarer a b
.ends
* lna_core, extracted by the project
* lna_core
.subckt lna_core a b
.ends
"""

MIXED_CELLS = EXTRACTED_CELLS + """* integrator
.subckt integrator a b
.ends
"""


def row(name, figure, **kw):
    r = {"name": name, "figure": figure, "bench": figure.split(".")[0], "min": None, "max": None,
         "unit": "", "about": name, "corners": None, "samples": None, "stretch": False, "locked": True}
    r.update(kw)
    return r


@pytest.fixture
def run(tmp_path):
    """A run folder: spec/values.csv and the run folders' cells."""
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES)
    for bench, where, cells in [("lna", "typ", EXTRACTED_CELLS), ("lna", "slow", EXTRACTED_CELLS),
                                ("rx", "typ", MIXED_CELLS), ("rx", "slow", MIXED_CELLS),
                                ("mc", "typ_sample_1", MIXED_CELLS), ("mc", "typ_sample_2", MIXED_CELLS)]:
        folder = spec / bench / where
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    return tmp_path


def test_values_are_grouped_by_row_with_corner_and_sample(run):
    v = ds.read_values(run / "spec" / "values.csv")
    assert list(v) == ["gain", "q10", "seeds"]
    assert [(e["corner"], e["value"], e["unit"], e["netlist"]) for e in v["gain"]] == [
        ("typ", 23.9, "dB", "configured"), ("slow", 22.7, "dB", "configured")]
    assert [(e["where"], e["corner"], e["sample"]) for e in v["seeds"]] == [
        ("typ sample 1", "typ", 1), ("typ sample 2", "typ", 2)]


@pytest.mark.parametrize("text, says", [
    ("row,where,value,unit\ngain,typ,1,dB\n", "header"),
    (VALUES + "gain,typ at 1.0 V,1,dB,schematic\n", "where"),
    (VALUES + "gain,fast,nan,dB,schematic\n", "not finite"),
    (VALUES + "gain,fast,,dB,schematic\n", "not a number"),
    (VALUES + "gain,fast,1,dB,layout\n", "netlist"),
    (VALUES + "gain,fast,1,dB\n", "fields"),
])
def test_a_values_file_it_cannot_read_stops_it(tmp_path, text, says):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(ValueError, match=says):
        ds.read_values(p)


def test_wheres_follow_the_rows_corners_and_samples():
    assert ds.expected_wheres(row("gain", "lna.gain_min_db"), CORNERS) == ["typ", "slow"]
    assert ds.expected_wheres(row("pd", "pd.idd_ua", corners=["slow"]), CORNERS) == ["slow"]
    assert ds.expected_wheres(row("seeds", "mc.errors", samples=2), CORNERS) == ["typ sample 1", "typ sample 2"]
    assert ds.expected_wheres(row("weak", "mc.errors", samples=1, corners=["slow"]), CORNERS) == ["slow sample 1"]


def test_a_row_is_summarised_with_its_corners_and_mark(run):
    v = ds.read_values(run / "spec" / "values.csv")
    s = ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="dB"), v, CORNERS, run, set())
    assert s["min"] == (22.7, "slow") and s["max"] == (23.9, "typ") and s["typ"] == 23.9
    assert s["marks"] == ["extracted"]
    s = ds.summarise(row("q10", "rx.q10_fc", min=6, unit="fC"), v, CORNERS, run, set())
    assert s["marks"] == ["schematic"]
    s = ds.summarise(row("seeds", "mc.errors", max=0, samples=2), v, CORNERS, run, set())
    assert s["min"] == (0.0, "typ sample 1") and s["max"] == (1.0, "typ sample 2")
    assert s["cond"] == "2 mismatch seeds at typ"


def test_equal_values_name_no_corner(run):
    (run / "spec" / "values.csv").write_text(VALUES.replace("22.7", "23.9"))
    v = ds.read_values(run / "spec" / "values.csv")
    s = ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="dB"), v, CORNERS, run, set())
    assert s["min"] == s["max"] == (23.9, "every corner")


def test_a_missing_corner_stops_it_naming_the_row_and_corner(run):
    (run / "spec" / "values.csv").write_text(VALUES.replace("gain,slow,22.7,dB,configured\n", ""))
    v = ds.read_values(run / "spec" / "values.csv")
    with pytest.raises(ds.Missing, match="row gain .* at slow"):
        ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="dB"), v, CORNERS, run, set())


def test_a_missing_run_folder_stops_it(run):
    (run / "spec" / "lna" / "slow" / "cells.spice").unlink()
    v = ds.read_values(run / "spec" / "values.csv")
    with pytest.raises(ds.Missing, match="cells.spice"):
        ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="dB"), v, CORNERS, run, set())


def test_a_netlist_column_against_the_run_folder_stops_it(run):
    # values.csv says schematic where every cell of the run is extracted
    (run / "spec" / "values.csv").write_text(VALUES.replace("22.7,dB,configured", "22.7,dB,schematic"))
    v = ds.read_values(run / "spec" / "values.csv")
    with pytest.raises(ValueError, match="schematic"):
        ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="dB"), v, CORNERS, run, set())


def test_a_unit_other_than_the_rows_stops_it(run):
    v = ds.read_values(run / "spec" / "values.csv")
    with pytest.raises(ValueError, match="unit"):
        ds.summarise(row("gain", "lna.gain_min_db", min=10, unit="mV"), v, CORNERS, run, set())


def test_the_models_rows_stop_it_unless_allowed(run):
    v = ds.read_values(run / "spec" / "values.csv")
    r = row("model_error", "model.error_pct", max=15, unit="%")
    with pytest.raises(ds.Missing, match="model_error"):
        ds.summarise(r, v, CORNERS, run, set())
    assert ds.summarise(r, v, CORNERS, run, {"model"}) is None
    # allowing the model lets nothing else through
    with pytest.raises(ds.Missing, match="ber_amplitude"):
        ds.summarise(row("ber_amplitude", "ber.amp_1e3_mv", max=5, unit="mV", corners=["typ"]),
                     v, CORNERS, run, {"model"})


def test_an_unfinished_pd_passes_only_when_allowed_and_reads_not_in_the_run(run):
    v = ds.read_values(run / "spec" / "values.csv")
    r = row("idd_pd", "pd.idd_ua", max=10, unit="uA", corners=["slow"])
    with pytest.raises(ds.Missing, match="idd_pd"):
        ds.summarise(r, v, CORNERS, run, set())
    assert ds.summarise(r, v, CORNERS, run, {"pd"}) is None
    assert "not in the run (pd)" in ds.row_line(r, None, "failed", {"pd"})
    assert "not built yet (pd)" in ds.row_line(r, None, "not built yet")
    # allowing pd lets the model's rows through no more
    with pytest.raises(ds.Missing, match="model_error"):
        ds.summarise(row("model_error", "model.error_pct", max=15, unit="%"), v, CORNERS, run, {"pd"})


def test_model_figures_are_marked_model(run):
    folder = run / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(MIXED_CELLS)
    assert ds.netlist_mark("model", folder) == "model"
    logic = run / "spec" / "logic" / "typ"
    logic.mkdir(parents=True)
    (logic / "cells.spice").write_text("* The cells of bench logic")
    assert ds.netlist_mark("logic", logic) == "RTL"
    with pytest.raises(ValueError, match="no cells"):
        ds.netlist_mark("rx", logic)


def test_figure_lines_are_read_and_measure_lines_left():
    text = ("kept_01 = 7.0841575450e-01\n"
            "t_on                =  1.177825e-08\n"
            "iramp               =  -6.031957e-04 from=  1.300000e-09 to=  1.918201e-09\n"
            "bits read:     0110\n"
            "power_mw = 8.52106\n")
    assert ds.figure_lines(text) == {"kept_01": 0.70841575450, "t_on": 1.177825e-08, "power_mw": 8.52106}


def test_a_post_scripts_figure_takes_precedence(tmp_path):
    (tmp_path / "run.log").write_text("c_int_ff = 732.84603469\nq = 1\n")
    (tmp_path / "post.log").write_text("c_int_ff = 732.846\n")
    assert ds.bench_figures(tmp_path) == {"c_int_ff": 732.846, "q": 1.0}
    with pytest.raises(ds.Missing):
        ds.bench_figures(tmp_path / "nothing")


def test_sources_of_a_deck():
    deck = ("Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)\n"
            "Vth vth 0 PWL(0 0.65 646n 0.65 646.1n 0)\n"
            ".param vdd=1.2\n")
    p = ds.pulse(deck, "Vclk", ds.deck_params(deck))
    assert p["v2"] == 1.2 and p["period"] == pytest.approx(10e-9) and p["width"] == pytest.approx(4.95e-9)
    assert ds.pulse_wave(p, [1e-9, 6e-9, 11e-9]) == pytest.approx([1.2, 0.0, 1.2])
    assert ds.pwl_at(deck, "Vth", 300e-9, {}) == pytest.approx(0.65)
    assert ds.pwl_at(deck, "Vth", 700e-9, {}) == pytest.approx(0.0)
    assert ds.spice_number("50u") == pytest.approx(50e-6)
    assert ds.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        ds.pulse(deck, "Vgate", {})
    with pytest.raises(ValueError):
        ds.spice_number("{vth}", {})


def test_the_macros_ports_leave_its_parameters_out():
    text = ".subckt autir_rx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid n_white=0 i_os=0\n"
    assert ds.subckt_ports(text, "autir_rx") == ["vdd", "vdd_lna", "vss", "vss2", "rfin", "iref", "en", "clk",
                                                 "gate", "vth", "dout", "valid"]
    assert set(ds.subckt_ports(text, "autir_rx")) == set(ds.PINS)


def test_the_configuration_gives_corners_and_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        'kind = "models"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
        '[[spec]]\nname = "gain"\nfigure = "lna.gain_min_db"\nmin = 10\nunit = "dB"\nabout = "Gain"\n')
    (tmp_path / "signoff" / "autir.toml").write_text(
        'include = "signoff/x.limits.toml"\n'
        '[[spec]]\nname = "q10"\nfigure = "rx.q10_fc"\nmin = 6\n')
    corners, rows = ds.read_config(tmp_path)
    assert [c["name"] for c in corners] == ["typ"]
    assert [(r["name"], r["bench"], r["min"], r["unit"], r["locked"]) for r in rows] == [
        ("gain", "lna", 10, "dB", True), ("q10", "rx", 6, "", False)]


def test_a_run_without_its_values_fails_naming_them(tmp_path, capsys):
    run = tmp_path / "build" / "signoff" / "autir"
    run.mkdir(parents=True)
    (run / "report.json").write_text("{}")
    assert ds.main([str(run), "--out", str(tmp_path), "--run-name", "a made-up run"]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_a_project_changed_since_the_run_stops_it(tmp_path):
    import hashlib
    (tmp_path / "spice").mkdir()
    deck = tmp_path / "spice" / "top.spice"
    deck.write_text(".subckt top a b\n.ends\n")
    report = {"inputs": {"spice/top.spice": hashlib.sha256(deck.read_bytes()).hexdigest(),
                         "build/x.gds": "0" * 64}}
    ds.check_inputs(report, tmp_path)      # build/ output is not the project's
    deck.write_text(".subckt top a b c\n.ends\n")
    with pytest.raises(ds.Missing, match="spice/top.spice"):
        ds.check_inputs(report, tmp_path)
    with pytest.raises(ds.Missing, match="no inputs"):
        ds.check_inputs({}, tmp_path)


def test_the_flow_and_the_kit_cells_alone_get_their_marks(tmp_path):
    for bench in ("flow", "logic_power"):
        (tmp_path / bench).mkdir()
        (tmp_path / bench / "cells.spice").write_text("* no cells\n")
    assert ds.netlist_mark("flow", tmp_path / "flow") == "layout"
    assert ds.netlist_mark("logic_power", tmp_path / "logic_power") == "schematic"
    # both run as configured: no cell of ours
    ds.check_mark("layout", "configured", "row logic_setup_slow at typ", "flow")
    ds.check_mark("schematic", "configured", "row logic_power at typ", "logic_power")
    with pytest.raises(ValueError, match="schematic"):
        ds.check_mark("schematic", "configured", "row q10 at typ", "rx")
    (tmp_path / "flow" / "cells.spice").write_text(MIXED_CELLS)
    with pytest.raises(ValueError, match="holds cells"):
        ds.netlist_mark("flow", tmp_path / "flow")
    # the kit's cells, as signoff lists them for the logic_power bench, keep its mark; a cell of
    # ours there stops it
    (tmp_path / "logic_power" / "cells.spice").write_text(
        "* sg13g2_inv_1\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert ds.netlist_mark("logic_power", tmp_path / "logic_power") == "schematic"
    (tmp_path / "logic_power" / "cells.spice").write_text(
        "* sg13g2_inv_1\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n" + MIXED_CELLS)
    with pytest.raises(ValueError, match="holds cells"):
        ds.netlist_mark("logic_power", tmp_path / "logic_power")


def test_the_controller_is_read_from_autir_rx_s_instance(tmp_path):
    for bench, line in [("pd", "Xrx vdd 0 rfin iref en clk gate vth dout valid autir_rx cells=1"),
                        ("rx", "Xrx vdd 0 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u")]:
        folder = tmp_path / "spec" / bench / "typ"
        folder.mkdir(parents=True)
        # the deck holds both branches of autir_rx's .if, d_cosim's model among them
        (folder / "run.sp").write_text(f"* deck\n.model autir_cal_logic d_cosim simulation=x\n{line}\n.end\n")
    assert "on transistors" in ds.controller_text(tmp_path, "pd")
    text = ds.controller_text(tmp_path, "rx")
    assert "d_cosim" in text and "draws nothing" in text
    (tmp_path / "spec" / "pd" / "fast").mkdir()
    (tmp_path / "spec" / "pd" / "fast" / "run.sp").write_text("Xrx a b autir_rx\n")
    with pytest.raises(ValueError, match="some runs"):
        ds.controller_text(tmp_path, "pd")


def test_a_bench_not_built_passes_only_with_its_rows_failed_and_pending_in_the_run():
    rows = [row("power", "rx_cells.power_mw", max=20, unit="mW"),
            row("function_typ", "rx_cells.errors", max=0),
            row("gain", "lna.gain_min_db", min=10, unit="dB")]

    def report(*items):
        return {"checks": {"spec": {"items": list(items)}}}
    open_item = lambda n: {"name": n, "status": "fail", "text": "no bench", "pending": "not built yet"}
    both = report(open_item("power"), open_item("function_typ"), {"name": "gain", "status": "pass"})
    assert ds.unbuilt_benches(rows, {"lna"}, both) == {"rx_cells"}
    # one of its two rows failed but not pending: stops, naming it
    half = report(open_item("power"), {"name": "function_typ", "status": "fail", "text": "no bench"},
                  {"name": "gain", "status": "pass"})
    with pytest.raises(ds.Missing, match="function_typ"):
        ds.unbuilt_benches(rows, {"lna"}, half)
    # a configured bench is never passed over
    assert ds.unbuilt_benches(rows, {"lna", "rx_cells"}, both) == set()
    # nor a missing bench whose row passed
    with pytest.raises(ds.Missing, match="gain"):
        ds.unbuilt_benches(rows, set(), both)
