"""Writes the datasheet, doc/datasheet.md, and its curves, doc/datasheet_*.png, from one
sign-off run (make datasheet).

Usage: python3 measure/datasheet.py RUN [--run-name NAME] [--out DIR] [--allow-missing ITEM ...]

RUN is the sign-off run's folder, build/signoff/autir after make test: report.json (the
verdict and each row's state), spec/values.csv (row, where, value, unit, netlist) and
spec/BENCH/CORNER/, each bench's run folders with the deck, its cells, its log and the
waveform files that the benches write. Beside it, build/signoff/lna_core and
build/signoff/squarer hold the drawn cells' own runs (verdict, area). The project that made
the run is the folder three levels up (RUN = ROOT/build/signoff/autir): its
signoff/autir.toml with the locked limits it includes (corners, rows, limits), spice/autir_rx.spice
(the pins) and benches/rx_stimulus.inc (the bits) are read there, as the run used them: every
file of that project whose hash report.json records among the run's inputs (build/ output
aside) must be unchanged, or the script stops. The pending list is the one of the project that runs this script (what is open as the datasheet
is committed), and doc/ber.png (make ber) and the layouts doc/CELL_layout.png are looked
for in DIR, beside the datasheet that links them.

Every figure is marked by the netlist it came from: extracted (every cell of the bench's
run is an extraction: the drawn LNA core and squarer), schematic (the bench's run holds
cells on their schematics: the receiver's blocks not drawn yet and the kit cells, with the
drawn cells extracted; the logic_power bench's kit cells alone), model (the model and ber
benches), RTL (the controller's logic bench) or layout (the flow bench: the controller placed
and routed by OpenROAD, timed with the router's own parasitics). The mark comes from the cells.spice of the bench's run folder and is checked
against values.csv's netlist column.

NAME names the run in the datasheet and on each curve; without it, the run is named from
report.json's time and the commit of RUN's project (a git checkout with no uncommitted
change; otherwise give NAME).

Anything the datasheet needs that the run lacks (a row's value at a corner, a bench's run
folder or waveform file, a printed figure, doc/ber.png) stops the script with a message
naming it and exit status 1: no entry is left blank, zero or out. --allow-missing ITEM lets
one item through, written in the datasheet as not built yet (or not in the run) and named
in its first line: ITEM is model (the model bench's rows and figures), ber (the ber bench's
rows and figures and doc/ber.png), nf_curve (the noise bench's noise_sweep.txt, which the
noise bench writes since its sweep was added) or pd (the pd bench's figures, when its run
gave none). A row whose bench the configuration does not
hold yet is written as not built yet when the pending list names it (autir:spec:ROW), and
stops the script otherwise (the run's report must hold each such row failed and pending).
"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf  # noqa: E402

GENERATOR = "measure/datasheet.py"
MODEL_BENCHES = ("model", "ber")      # their figures are the model's
RTL_BENCHES = ("logic",)              # logic simulation of the controller: no netlist
FLOW_BENCHES = ("flow",)              # the controller through OpenROAD: no SPICE netlist
KIT_CELL_BENCHES = ("logic_power",)   # kit cells from their SPICE netlists, no cell of ours
ALLOWABLE = {
    "model": "the model bench",
    "ber": "the ber bench and doc/ber.png (make ber)",
    "nf_curve": "noise_sweep.txt, the noise bench's .noise over 1 to 8 GHz",
    "pd": "the pd bench's figures (its run gave none: it did not finish)",
}
BAND = (3.1e9, 5.0e9)

# The macro's pins (spice/autir_rx.spice's ports), as the architecture's "Macro ports" gives
# them: direction, domain and what each does. Every port of the subcircuit needs a row here
# and every row a port, or the script stops.
PINS = {
    "vdd": ("VDD", "supply", "power", "1.2 V (1.08 to 1.32 V); one supply for analog and logic, every block but the LNA"),
    "vdd_lna": ("VDD_LNA", "supply", "power", "the same supply, the LNA's own pad and bond wire, decoupled beside the LNA's core"),
    "vss": ("VSS", "supply", "ground", "0 V"),
    "vss2": ("VSS2", "supply", "ground", "0 V, a second ground pad and bond wire, joined to VSS on the macro"),
    "rfin": ("RFIN", "in", "RF", "RF input for a 50 ohm source; DC-blocked by the ladder's series capacitor"),
    "iref": ("IREF", "in", "analog (current)", "50 uA from a reference on its own supply; opened in power-down"),
    "en": ("EN", "in", "digital, asynchronous", "high: bias on, calibrate, receive; low: power-down; hold low until VDD is within its "
           "range; EN low is the controller's only reset"),
    "clk": ("CLK", "in", "digital", "100 MHz, one bit a cycle; gated at the pin by EN"),
    "gate": ("GATE", "in", "digital", "1.0 ns high each cycle, centred on the pulse as it reaches the integrator; gated at the pin by EN"),
    "vth": ("VTH", "in", "analog (voltage)", "decision threshold, referred to VSS, acting as a fixed charge per window; replaced by its zero reference while calibrating"),
    "dout": ("DOUT", "out", "digital", "decision of window n, registered at the CLK rising edge after it; meaningful while VALID is high, where every one is a decision taken with the threshold on"),
    "valid": ("VALID", "out", "digital", "high once calibration is done; low while EN is low"),
}

# Figures the benches print beside their rows' figures: bench, name, unit, what it is.
FURTHER = [
    ("lna", "gain_4g_db", "dB", "LNA gain at 4 GHz"),
    ("lna", "gain_max_db", "dB", "highest LNA gain over 3.1 to 5.0 GHz"),
    ("lna", "s11_4g_db", "dB", "S11 at 4 GHz"),
    ("lna", "gd_4g_ps", "ps", "group delay, RFIN to sq_in, at 4 GHz"),
    ("lna", "pulse_gain_db", "dB", "gain of the monocycle's energy (gain squared, weighted by the pulse's spectrum)"),
    ("lna", "idd_lna_ma", "mA", "LNA supply current, its input device held by an ideal servo as the bias block's loop holds it"),
    ("noise", "nf_rf_db", "dB", "NF at 4 GHz with the kit's RF MOS model (rfmode=1) in place of the drawn gate's resistance (gates nothing)"),
    ("int_weight", "c_int_ff", "fF", "integration node's capacitance at the latch"),
    ("int_weight", "lsb_fc", "fC", "trim DAC step as charge on the integration node"),
    ("int_weight", "kept_spread", "", "kept fraction of a charge spread over the window"),
    ("rx", "power_vdd_mw", "mW", "power into the VDD pads while receiving ({controller})"),
    ("rx", "supply_ripple_mv", "mV", "VDD - VSS at the macro, peak to peak over the data part ({controller})"),
    ("rx_cells", "supply_ripple_mv", "mV", "the same with the controller on transistors"),
    ("rx", "q_th_fc", "fC", "threshold's effective charge at VTH, calibration residual included"),
    ("rx", "residual_fc", "fC", "calibrated decision level (VTH at 0 V after the data)"),
    ("rx", "trim_code", "", "final trim code"),
    ("rx", "cm_end_v", "V", "integrator common mode at the window's end"),
    ("rx", "isi_fc", "fC", "empty window after a 70 mV '1' against the other empty windows (the architecture's budget: 0.1 fC)"),
    ("wake", "trim_code", "", "final trim code (wake bench)"),
    ("wake", "residual_fc", "fC", "mean zero-level after VALID, as charge on the integration node"),
    ("pd", "iref_ua", "uA", "current into IREF in power-down (the opened pin)"),
    ("pd", "idd_ua", "uA", "power-down current at the VDD pin ({controller})"),
]


class Missing(Exception):
    """Something the datasheet needs is not in the run."""


# --- reading the run ---------------------------------------------------------------------

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)(?: sample (\d+))?$")
NETLISTS = ("schematic", "extracted", "configured")


def read_values(path):
    """values.csv as {row: [entry]}, entry a dict of where, corner, sample (None or the
    seed's number), value, unit and netlist, in the file's order. Raises ValueError on a
    header other than VALUES_HEADER, a where it can't parse, a value that is not a finite
    number, or a netlist other than NETLISTS."""
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise ValueError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != len(VALUES_HEADER):
                raise ValueError(f"{path}:{n}: {len(rec)} fields, expected {len(VALUES_HEADER)}")
            row, where, value, unit, netlist = rec
            m = WHERE.match(where)
            if not m:
                raise ValueError(f"{path}:{n}: where '{where}' is neither a corner nor 'CORNER sample N'")
            try:
                v = float(value)
            except ValueError:
                raise ValueError(f"{path}:{n}: value '{value}' is not a number") from None
            if not math.isfinite(v):
                raise ValueError(f"{path}:{n}: value '{value}' is not finite")
            if netlist not in NETLISTS:
                raise ValueError(f"{path}:{n}: netlist '{netlist}' is none of {NETLISTS}")
            rows.setdefault(row, []).append({
                "where": where, "corner": m.group(1),
                "sample": int(m.group(2)) if m.group(2) else None,
                "value": v, "unit": unit, "netlist": netlist})
    return rows


def read_config(root):
    """(corners, rows) of ROOT/signoff/autir.toml with the files it includes. Corners in
    the order written; rows as dicts with name, figure, bench, min, max, unit, about,
    corners, samples, stretch and locked (from a locked *.limits.toml)."""
    path = root / "signoff" / "autir.toml"
    top = tomllib.loads(path.read_text())
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(root / inc, inc.endswith(".limits.toml")) for inc in includes] + [(path, False)]
    corners, rows = [], []
    for p, locked in parts:
        data = top if p == path else tomllib.loads(p.read_text())
        corners += data.get("corner", [])
        for spec in data.get("spec", []):
            figure = spec["figure"]
            rows.append({
                "name": spec["name"], "figure": figure, "bench": figure.split(".")[0],
                "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                "about": spec.get("about", spec["name"]), "corners": spec.get("corners"),
                "samples": spec.get("samples"), "stretch": bool(spec.get("stretch", False)),
                "locked": locked})
    if not corners:
        raise ValueError(f"{path}: no [[corner]] in it or in what it includes")
    for c in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in c:
                raise ValueError(f"{path}: corner {c.get('name', '?')} has no {key}")
    return corners, rows


def config_benches(root):
    """The names of the benches that ROOT/signoff/autir.toml configures."""
    top = tomllib.loads((root / "signoff" / "autir.toml").read_text())
    return {b["name"] for b in top.get("bench", [])}


def unbuilt_benches(rows, benches, report):
    """The benches that rows read but the run's configuration does not hold, where the run
    judged every row that reads one failed and on its pending list (not built yet): their
    rows are written as not built. A row whose bench is missing otherwise stops the script."""
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    out = set()
    for bench in {r["bench"] for r in rows} - set(benches):
        names = [r["name"] for r in rows if r["bench"] == bench]
        unlisted = [n for n in names if n not in items or items[n]["status"] == "pass"
                    or not items[n].get("pending")]
        if unlisted:
            raise Missing(f"bench {bench}: not in signoff/autir.toml, and the run's report has its rows "
                          f"{', '.join(unlisted)} neither failed nor pending")
        out.add(bench)
    return out


def drawn_cells(root):
    """(drawn, not drawn): the leaf cells of ROOT/signoff/autir.toml's [library], split by
    whether a [[cell]] entry gives them a layout."""
    top = tomllib.loads((root / "signoff" / "autir.toml").read_text())
    cells = top.get("library", {}).get("cells", [])
    if not cells:
        raise ValueError("signoff/autir.toml: no [library] cells")
    with_layout = {c["name"] for c in top.get("cell", []) if c.get("layout")}
    return [c for c in cells if c in with_layout], [c for c in cells if c not in with_layout]


def typical_corner(corners):
    """The name of the typical corner: the one on the typical process (tt)."""
    tt = [c["name"] for c in corners if c["process"] == "tt"]
    if len(tt) != 1:
        raise ValueError(f"{len(tt)} corners on process tt; the datasheet needs one typical corner")
    return tt[0]


def expected_wheres(row, corners):
    """The wheres at which values.csv must hold the row: each of its corners (all, unless
    it names some), or with samples = N each 'CORNER sample i' (at typical unless it names
    corners)."""
    corner_names = [c["name"] for c in corners]
    if row["samples"]:
        cs = row["corners"] or [typical_corner(corners)]
        return [f"{c} sample {i}" for c in cs for i in range(1, row["samples"] + 1)]
    return list(row["corners"] or corner_names)


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figure_lines(text):
    """The 'name = number' lines of a bench's log as {name: value} (the last of a name)."""
    out = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def bench_figures(folder):
    """The figures a bench printed in one run folder: its deck's log (run.log), a command's
    (command.log) and its post script's (post.log), the post script's taking precedence."""
    out = {}
    for name in ("run.log", "command.log", "post.log"):
        p = folder / name
        if p.exists():
            out.update(figure_lines(p.read_text(errors="replace")))
    if not out:
        raise Missing(f"{folder}: no log with figures (run.log, command.log or post.log)")
    return out


def cells_of(folder):
    """(cells, extracted) of a run folder's cells.spice: every .subckt, and those whose
    heading says 'extracted by the project'."""
    p = folder / "cells.spice"
    if not p.exists():
        raise Missing(f"{p}: not in the run")
    text = p.read_text(errors="replace")
    cells = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)
    extracted = re.findall(r"^\*\s*(\S+), extracted by the project\s*$", text, flags=re.M)
    return cells, extracted


def netlist_mark(bench, folder):
    """model, RTL, layout, extracted or schematic for one run folder of a bench (see the
    module's docstring)."""
    if bench in MODEL_BENCHES:
        return "model"
    cells, extracted = cells_of(folder)
    for benches, mark in ((RTL_BENCHES, "RTL"), (FLOW_BENCHES, "layout"), (KIT_CELL_BENCHES, "schematic")):
        if bench in benches:
            # the kit's standard cells (sg13g2_*) are what a kit-cell bench simulates
            ours = [c for c in cells if not (bench in KIT_CELL_BENCHES and c.startswith("sg13g2_"))]
            if ours:
                raise ValueError(f"{folder}: the {bench} bench's run holds cells {ours}")
            return mark
    if not cells:
        raise ValueError(f"{folder}: no cells in cells.spice")
    return "extracted" if set(cells) <= set(extracted) else "schematic"


def check_mark(mark, netlist, what, bench=None):
    """values.csv's netlist column against the mark from the run folder: configured is the
    netlists as configured (extractions where a cell is drawn), schematic that some cell
    ran on its schematic. A bench that lists no cell of ours runs as configured (the flow), or
    on the kit cells' SPICE netlists, which signoff calls schematic (the kit cells alone)."""
    ok = {"extracted": ("extracted", "configured"), "schematic": ("schematic",),
          "RTL": ("configured",), "layout": ("configured",), "model": NETLISTS}[mark]
    if bench in KIT_CELL_BENCHES:
        ok = ("configured", "schematic")
    if netlist not in ok:
        raise ValueError(f"{what}: values.csv says {netlist}, the run folder's cells say {mark}")


def run_folder(run, bench, where):
    """spec/BENCH/WHERE (a sample's folder is CORNER_sample_N)."""
    return run / "spec" / bench / where.replace(" ", "_")


# --- SPICE source lines of a bench's deck ---------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, params=None):
    """A SPICE number with its scale suffix (1.5n, 50u, 4.95n, 1meg), or {param} from params."""
    t = text.strip().lower()
    if t.startswith("{") and t.endswith("}"):
        key = t[1:-1].strip()
        if params is None or key not in params:
            raise ValueError(f"parameter {t} has no value")
        return float(params[key])
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", t)
    if not m:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def source_line(deck_text, name):
    """The text inside the parentheses of source NAME's PULSE(...) or PWL(...) in a deck,
    with its kind: ('pulse' | 'pwl', [fields])."""
    m = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+(PULSE|PWL)\s*\(([^)]*)\)", deck_text, flags=re.M | re.I)
    if not m:
        raise ValueError(f"no PULSE or PWL source {name} in the deck")
    return m.group(1).lower(), m.group(2).split()


def pulse(deck_text, name, params):
    """Source NAME's PULSE(v1 v2 delay rise fall width period) as a dict (seconds, volts)."""
    kind, f = source_line(deck_text, name)
    if kind != "pulse" or len(f) != 7:
        raise ValueError(f"{name} is not a PULSE of seven fields: {f}")
    keys = ["v1", "v2", "delay", "rise", "fall", "width", "period"]
    return {k: spice_number(x, params) for k, x in zip(keys, f)}


def pulse_wave(p, t):
    """A PULSE source's voltage at times t (trapezoid edges)."""
    tau = np.mod(np.asarray(t) - p["delay"], p["period"])
    up = np.clip(tau / p["rise"], 0.0, 1.0)
    down = np.clip((tau - p["rise"] - p["width"]) / p["fall"], 0.0, 1.0)
    v = p["v1"] + (p["v2"] - p["v1"]) * (up - down)
    return np.where(np.asarray(t) < p["delay"], p["v1"], v)


def pwl_at(deck_text, name, t, params):
    """Source NAME's PWL voltage at time t."""
    kind, f = source_line(deck_text, name)
    if kind != "pwl" or len(f) % 2:
        raise ValueError(f"{name} is not a PWL of time-value pairs: {f}")
    ts = [spice_number(x, params) for x in f[0::2]]
    vs = [spice_number(x, params) for x in f[1::2]]
    return float(np.interp(t, ts, vs))


def deck_params(deck_text):
    """The .param assignments of a deck's own lines (signoff writes the corner's vdd)."""
    out = {}
    for m in re.finditer(r"^\.param\s+(.*)$", deck_text, flags=re.M | re.I):
        for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)):
            out[k.lower()] = spice_number(v)
    return out


def subckt_ports(spice_text, name):
    """The ports of .subckt NAME (parameters name=value left out)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", spice_text, flags=re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    return [w for w in m.group(1).split() if "=" not in w]


# --- formatting ------------------------------------------------------------------------

def fmt(v):
    """A figure for a table: 4 significant digits, integers as such."""
    if v == 0:
        return "0"
    if float(v).is_integer() and abs(v) < 1e6:
        return str(int(v))
    if abs(v) >= 1000:
        return f"{v:.0f}"
    return f"{v:.4g}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {fmt(row['min'])}")
    if row["max"] is not None:
        parts.append(f"<= {fmt(row['max'])}")
    return " and ".join(parts)


def corner_text(c):
    return f"{c['process']}, {fmt(c['vdd'])} V, {fmt(c['temp'])} C"


# --- the rows ------------------------------------------------------------------------------

def row_states(report):
    """Each row's state from report.json: its item in the spec check (binding rows) or its
    'stretch row NAME, STATE' note (stretch rows)."""
    spec = report["checks"]["spec"]
    states = {}
    for item in spec["items"]:
        states[item["name"]] = {"pass": "met"}.get(item["status"], "not met") + (
            " (pending)" if item.get("pending") else "")
    for note in spec.get("notes", []):
        m = re.match(r"^stretch row (\w+), ([^:]+)", note)
        if m:
            states[m.group(1)] = f"{m.group(2)} (stretch)"
    return states


def summarise(row, values, corners, run, allowed):
    """One row's entry: min, typ and max over its wheres (each with its where), its mark
    and the conditions. None when the row's bench is allowed missing and has no value."""
    names = [c["name"] for c in corners]
    wheres = expected_wheres(row, corners)
    entries = values.get(row["name"], [])
    if not entries and row["bench"] in allowed:
        return None
    got = {e["where"]: e for e in entries}
    missing = [w for w in wheres if w not in got]
    if missing:
        raise Missing(f"row {row['name']} ({row['figure']}): no value in values.csv at {', '.join(missing)}")
    extra = [w for w in got if w not in wheres]
    if extra:
        raise ValueError(f"row {row['name']}: values.csv holds it at {', '.join(extra)}, which its row does not name")
    marks = set()
    for w in wheres:
        e = got[w]
        if e["unit"] != row["unit"]:
            raise ValueError(f"row {row['name']} at {w}: unit '{e['unit']}' in values.csv, '{row['unit']}' in the row")
        mark = netlist_mark(row["bench"], run_folder(run, row["bench"], w))
        check_mark(mark, e["netlist"], f"row {row['name']} at {w}", row["bench"])
        marks.add(mark)
    # the least and the most, each at the first where (in the row's order) that holds it;
    # where every value is the same, no where is named
    vals = [(got[w]["value"], w) for w in wheres]
    lo = min(vals, key=lambda x: x[0])
    hi = max(vals, key=lambda x: x[0])
    if lo[0] == hi[0]:
        lo = hi = (lo[0], "every seed" if row["samples"] else "every corner")
    typical = typical_corner(corners)
    typ = got[typical]["value"] if typical in got else None
    if row["samples"]:
        cs = row["corners"] or [typical]
        cond = f"{row['samples']} mismatch seeds at " + ", ".join(cs)
    elif row["corners"]:
        cond = ", ".join(f"{c} ({corner_text(next(k for k in corners if k['name'] == c))})" for c in row["corners"])
    else:
        cond = "each corner"
    return {"min": lo, "typ": typ, "max": hi, "marks": sorted(marks), "cond": cond,
            "single": len(wheres) == 1}


def row_line(row, s, state, allowed=()):
    """A table line: parameter, conditions, min, typ, max, limit, unit, mark, state."""
    if s is None:
        why = "not in the run" if row["bench"] in allowed else "not built yet"
        return (f"| {row['about']} | | | | | {limit_text(row)} | {row['unit']} | | "
                f"{why} ({row['bench']}) |")
    if s["single"]:
        v = fmt(s["min"][0])
        if s["typ"] is not None:
            lo, typ, hi = "", v, ""
        elif row["max"] is not None:
            lo, typ, hi = "", "", v
        else:
            lo, typ, hi = v, "", ""
    else:
        lo = f"{fmt(s['min'][0])} ({s['min'][1]})"
        hi = f"{fmt(s['max'][0])} ({s['max'][1]})"
        typ = fmt(s["typ"]) if s["typ"] is not None and not row["samples"] else ""
    return (f"| {row['about']} | {s['cond']} | {lo} | {typ} | {hi} | {limit_text(row)} | "
            f"{row['unit']} | {', '.join(s['marks'])} | {state} |")


# --- curves ------------------------------------------------------------------------------

def plt_module():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    return plt


def stamp(fig, title, run_name):
    fig.suptitle(f"{title}\n{run_name}; drawn by {GENERATOR}", fontsize=7)


LNA_NAMES = ["v(vs)", "v(rfin)", "v(sq_in)"]


def lna_curves(run, corners):
    """{corner: (freq, gain_db, s11_db)} from each lna run's lna_ac.txt."""
    out = {}
    for c in corners:
        p = run_folder(run, "lna", c["name"]) / "lna_ac.txt"
        if not p.exists():
            raise Missing(f"{p}: the lna bench's sweep is not in the run")
        f, v = rf.read_wrdata(p, LNA_NAMES, is_complex=True)
        out[c["name"]] = (f, rf.gain_db(v["v(sq_in)"], v["v(vs)"]), rf.s11_db(v["v(rfin)"], v["v(vs)"]))
    return out


def nf_curves(run, corners):
    """{corner: (freq, nf_db)} from each noise run's noise_sweep.txt, with the source's
    temperature and resistance from the same run's noise_4g.txt (the sweep runs with RS as
    it is there); the sweep's 4 GHz point must equal noise_4g.txt's."""
    out = {}
    for c in corners:
        folder = run_folder(run, "noise", c["name"])
        sweep = folder / "noise_sweep.txt"
        if not sweep.exists():
            raise Missing(f"{sweep}: the noise bench's sweep over frequency is not in the run")
        f, v = rf.read_wrdata(sweep, ["inoise_spectrum"], is_complex=False)
        f4, v4 = rf.read_wrdata(folder / "noise_4g.txt", ["inoise_spectrum", "t_rs_k", "rs_ohm"], is_complex=False)
        i = int(np.argmin(np.abs(f - f4[0])))
        if abs(f[i] - f4[0]) > 1.0 or abs(v["inoise_spectrum"][i] / v4["inoise_spectrum"][0] - 1) > 1e-6:
            raise ValueError(f"{sweep}: its {f4[0]:g} Hz point differs from noise_4g.txt's")
        nf = rf.nf_db(v["inoise_spectrum"] ** 2, float(v4["rs_ohm"][0]), t_source=float(v4["t_rs_k"][0]))
        out[c["name"]] = (f, np.asarray(nf))
    return out


def plot_lna(curves, rows, path, run_name, mark):
    plt = plt_module()
    fig, ax = plt.subplots(1, 2, figsize=(7, 2.8))
    for name, (f, g, s) in curves.items():
        ax[0].plot(f / 1e9, g, lw=0.8, label=name)
        ax[1].plot(f / 1e9, s, lw=0.8, label=name)
    for a, r, lab in [(ax[0], rows["gain"], "gain (dB), source's available voltage to sq_in"),
                      (ax[1], rows["s11"], "S11 (dB)")]:
        a.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        lim = r["min"] if r["min"] is not None else r["max"]
        a.hlines(lim, BAND[0] / 1e9, BAND[1] / 1e9, colors="k", linestyles="--", lw=0.8, label=f"limit {limit_text(r)}")
        a.set_xlabel("frequency (GHz)")
        a.set_ylabel(lab)
        a.grid(alpha=0.3)
        a.legend(loc="best")
    stamp(fig, f"LNA with the squarer as load: lna bench ({mark}), each corner", run_name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_nf(curves, row, path, run_name, mark):
    plt = plt_module()
    fig, a = plt.subplots(figsize=(6, 3))
    for name, (f, nf) in curves.items():
        a.plot(f / 1e9, nf, lw=0.8, label=name)
    a.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    a.plot([4.0], [row["max"]], "kv", label=f"limit at 4 GHz: {limit_text(row)} dB")
    a.set_xlabel("frequency (GHz)")
    a.set_ylabel("noise figure (dB), source at 290 K")
    a.grid(alpha=0.3)
    a.legend(loc="best")
    stamp(fig, f"Noise figure, squarer as load: noise bench ({mark}), each corner", run_name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


KEPT = ["kept_01", "kept_03", "kept_05", "kept_07", "kept_09"]


def int_weight_figures(run, corners):
    """{corner: figures} of each int_weight run; KEPT and kept_spread must be there."""
    out = {}
    for c in corners:
        figs = bench_figures(run_folder(run, "int_weight", c["name"]))
        for k in KEPT + ["kept_spread"]:
            if k not in figs:
                raise Missing(f"int_weight at {c['name']}: figure {k} not printed")
        out[c["name"]] = figs
    return out


def plot_int_weight(figs, row_kept, path, run_name, mark):
    plt = plt_module()
    fig, a = plt.subplots(figsize=(6, 3))
    x = [0.1, 0.3, 0.5, 0.7, 0.9]
    for name, f in figs.items():
        line, = a.plot(x, [f[k] for k in KEPT], "o-", lw=0.8, ms=3, label=name)
        a.axhline(f["kept_spread"], color=line.get_color(), lw=0.6, ls=":")
    a.axhline(row_kept["min"], color="k", ls="--", lw=0.8, label=f"limit {limit_text(row_kept)}")
    a.set_xlim(0, 1)
    a.set_ylim(0.5, 0.85)
    a.set_xlabel("injection time, as a fraction of the integration window")
    a.set_ylabel("fraction of a 10 fC charge kept at the latch")
    a.grid(alpha=0.3)
    a.legend(loc="lower right", ncol=2)
    stamp(fig, f"Integrator weight over the gate: int_weight bench ({mark}), each corner\n"
          "dotted: a charge spread over the whole window", run_name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


RX_NAMES = ["en", "valid", "dout", "vd", "vcm", "idd", "vsup", "t5", "t4", "t3", "t2", "t1", "t0", "rfin", "sq_in"]
WAKE_NAMES = ["en", "valid", "vdd", "vd", "t5", "t4", "t3", "t2", "t1", "t0", "cal"]


def read_wave(path, names):
    """{name: array} and the time of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    if not path.exists():
        raise Missing(f"{path}: the waveform file is not in the run")
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(header) != len(names) + 1 or data.shape[1] != len(header):
        raise ValueError(f"{path}: header {header} for time and {names}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


def stimulus_bits(root):
    """(bits, first data cycle) of benches/rx_stimulus.inc's header."""
    text = (root / "benches" / "rx_stimulus.inc").read_text()
    bits = re.search(r"^\* bits[^:]*:\s*([01]+)\s*$", text, flags=re.M)
    first = re.search(r"^\* first data cycle (\d+)", text, flags=re.M)
    if not bits or not first:
        raise ValueError("benches/rx_stimulus.inc: no '* bits' or '* first data cycle' line")
    return [int(b) for b in bits.group(1)], int(first.group(1))


def rx_cycle(run, root):
    """The rx run at typical around one cycle: the first 10 mV '1' after a '0'."""
    folder = run_folder(run, "rx", "typ")
    deck = (folder / "run.sp").read_text()
    params = deck_params(deck)
    clk, gate = pulse(deck, "Vclk", params), pulse(deck, "Vgate", params)
    bits, first = stimulus_bits(root)
    k = next(i for i in range(1, 16) if bits[i] == 1 and bits[i - 1] == 0)
    t0 = (first + k) * clk["period"] + clk["delay"]
    t, w = read_wave(folder / "rx_wave.txt", RX_NAMES)
    vth = pwl_at(deck, "Vth", t0, params)
    return {"t": t, "w": w, "t0": t0, "clk": clk, "gate": gate, "bit": first + k, "vth": vth}


def plot_rx_cycle(cyc, path, run_name):
    plt = plt_module()
    t, w, t0, clk, gate = cyc["t"], cyc["w"], cyc["t0"], cyc["clk"], cyc["gate"]
    span = clk["period"] * 1.25
    m = (t >= t0) & (t <= t0 + span)
    if not np.any(m) or t[m][-1] < t0 + span - 1e-11:
        raise Missing("rx at typ: rx_wave.txt does not cover the cycle")
    x = (t[m] - t0) * 1e9
    sq = w["sq_in"][m] - np.median(w["sq_in"][m])
    fig, ax = plt.subplots(3, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(x, sq * 1e3, lw=0.6)
    ax[0].set_ylabel("sq_in (mV, less its DC)")
    ax[1].plot(x, w["vd"][m] * 1e3, lw=0.8)
    ax[1].set_ylabel("vip - vin (mV)")
    ax[2].plot(x, w["dout"][m], lw=0.8, label="DOUT")
    ax[2].set_ylabel("DOUT (V)")
    g0 = (gate["delay"] - clk["delay"]) * 1e9
    g1 = g0 + (gate["rise"] + gate["width"] + gate["fall"]) * 1e9
    latch = (clk["rise"] + clk["width"] + clk["fall"] / 2) * 1e9
    for a in ax:
        a.axvspan(g0, g1, color="0.88")
        a.axvline(latch, color="k", lw=0.6, ls=":")
        a.axvline(clk["period"] * 1e9, color="k", lw=0.6, ls="--")
        a.grid(alpha=0.3)
    ax[2].set_xlabel(f"time from the CLK rise of cycle {cyc['bit']} (ns)")
    stamp(fig, f"One cycle with a 10 mV '1' after a '0': rx bench at typ, VTH {fmt(cyc['vth'])} V\n"
          "grey: GATE at the pin; dotted: CLK fall (latch); dashed: next CLK rise (DOUT registered)", run_name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def wake_run(run):
    folder = run_folder(run, "wake", "typ")
    deck = (folder / "run.sp").read_text()
    params = deck_params(deck)
    t, w = read_wave(folder / "wake_wave.txt", WAKE_NAMES)
    figs = bench_figures(folder)
    if "t_valid_ns" not in figs or "trim_code" not in figs:
        raise Missing(f"{folder}: wake printed no t_valid_ns or trim_code")
    return {"t": t, "w": w, "clk": pulse(deck, "Vclk", params), "figs": figs}


def plot_wake(wk, path, run_name):
    plt = plt_module()
    t, w = wk["t"], wk["w"]
    vdd = float(np.median(w["vdd"]))
    t_en = t[np.argmax(w["en"] > vdd / 2)]
    t_end = t_en + (wk["figs"]["t_valid_ns"] + 30) * 1e-9
    m = t <= t_end
    x = t[m] * 1e9
    code = np.zeros(np.sum(m), dtype=int)
    for b in ["t5", "t4", "t3", "t2", "t1", "t0"]:
        code = 2 * code + (w[b][m] > vdd / 2)
    xc = np.linspace(0, t_end, 8000)
    fig, ax = plt.subplots(5, 1, figsize=(7, 4.2), sharex=True,
                           gridspec_kw={"height_ratios": [1, 1, 1, 2, 1]})
    ax[0].plot(x, w["en"][m], lw=0.8)
    ax[0].set_ylabel("EN")
    ax[1].plot(xc * 1e9, pulse_wave(wk["clk"], xc), lw=0.4)
    ax[1].set_ylabel("CLK")
    ax[2].plot(x, w["cal"][m], lw=0.8)
    ax[2].set_ylabel("CAL")
    ax[3].step(x, code, lw=0.8, where="post")
    ax[3].set_ylabel("trim code")
    ax[3].set_ylim(-2, 66)
    ax[3].set_yticks([0, 16, 32, 48, 63])
    ax[4].plot(x, w["valid"][m], lw=0.8)
    ax[4].set_ylabel("VALID")
    tv = t_en * 1e9 + wk["figs"]["t_valid_ns"]
    for a in ax:
        a.axvline(tv, color="k", lw=0.6, ls="--")
        a.grid(alpha=0.3)
    for a in (ax[0], ax[1], ax[2], ax[4]):
        a.set_yticks([0, round(vdd, 2)])
    ax[4].set_xlabel(f"time (ns); dashed: VALID, {fmt(wk['figs']['t_valid_ns'])} ns after EN; "
                     f"final code {int(wk['figs']['trim_code'])}")
    stamp(fig, "Wake-up and calibration: wake bench at typ\n"
          "CLK as the bench drives the pin (the macro gates it with EN)", run_name)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def controller_text(run, bench):
    """How a bench's runs hold the calibration controller, read from the instance of autir_rx
    in the decks of its run folders, which must agree: as the flow's netlist of kit cells
    (autir_rx cells=1) or through d_cosim (its logic draws nothing from VDD). rx's post script
    """
    kinds = set()
    for folder in sorted((run / "spec" / bench).iterdir()):
        deck = (folder / "run.sp").read_text(errors="replace")
        inst = [ln for ln in deck.splitlines() if re.match(r"^X\S*\s.*\bautir_rx\b", ln, flags=re.I)]
        if len(inst) != 1:
            raise ValueError(f"{folder}/run.sp: {len(inst)} instances of autir_rx, not one")
        kinds.add(bool(re.search(r"\bcells\s*=\s*1\b", inst[0])))
    if len(kinds) != 1:
        raise ValueError(f"bench {bench}: the controller is on transistors in some runs and not in others")
    if kinds.pop():
        return "the controller's logic on transistors included: the flow's netlist of kit cells"
    return "the controller runs as d_cosim and draws nothing from VDD"


# --- the run's name ------------------------------------------------------------------------

def check_inputs(report, root):
    """The project's files whose hashes report.json records (its inputs, but for build/
    output) must be as the run read them, since the datasheet reads the project beside the
    run: raises Missing naming those that changed."""
    inputs = report.get("inputs")
    if not inputs:
        raise Missing("report.json records no inputs")
    changed = []
    for name, digest in inputs.items():
        if name.startswith("build/"):
            continue
        p = root / name
        if not p.exists() or hashlib.sha256(p.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise Missing(f"{root}: changed since the run: {', '.join(changed)}")


def default_run_name(run, root):
    """'signoff run of DATE TIME UTC on commit HASH' from report.json's time and git, for a
    checkout with no uncommitted change to a tracked file (but this script's own output)."""
    when = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!doc/datasheet.md", ":!doc/datasheet_*.png"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise Missing(f"{root} is not a git checkout: name the run with --run-name") from None
    if dirty:
        raise Missing(f"{root} has uncommitted changes: name the run with --run-name")
    return f"signoff run of {when:%Y-%m-%d %H:%M} UTC on commit {head}"


# --- the datasheet ----------------------------------------------------------------------------

def pending_rows(path):
    """signoff/pending's rows as (key, reason)."""
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out.append((key, reason.strip()))
    return out


def build(run, out, run_name, allowed, here):
    """Writes OUT/datasheet.md and its curves; returns the files written."""
    root = run.resolve().parents[2]
    for p in (run / "report.json", run / "spec" / "values.csv", root / "signoff" / "autir.toml"):
        if not p.exists():
            raise Missing(f"{p}: not there")
    report = json.loads((run / "report.json").read_text())
    check_inputs(report, root)
    values = read_values(run / "spec" / "values.csv")
    corners, rows = read_config(root)
    by_name = {r["name"]: r for r in rows}
    states = row_states(report)
    run_name = run_name or default_run_name(run, root)
    names = [c["name"] for c in corners]
    pending = pending_rows(here / "signoff" / "pending")
    unbuilt = unbuilt_benches(rows, config_benches(root), report)

    # every row, summarised; the model's and ber's may be missing only when allowed, and the
    # rows of a bench not built yet only when the pending list names each
    summary = {}
    for r in rows:
        s = summarise(r, values, corners, run, allowed | unbuilt)
        if r["name"] not in states and s is not None:
            raise Missing(f"row {r['name']}: report.json gives it no state")
        summary[r["name"]] = s

    # figures printed beside the rows
    further = []
    for bench, fig, unit, what in FURTHER:
        folders = sorted((run / "spec" / bench).glob("*")) if (run / "spec" / bench).exists() else []
        if not folders:
            raise Missing(f"bench {bench}: no run folder in {run / 'spec'}")
        at = {}
        for c in names:
            folder = run_folder(run, bench, c)
            if not folder.exists():
                continue
            try:
                figs = bench_figures(folder)
            except Missing:
                if bench in allowed:
                    continue
                raise
            if fig not in figs:
                if bench in allowed:
                    continue
                raise Missing(f"{bench} at {c}: figure {fig} not printed")
            at[c] = (figs[fig], netlist_mark(bench, folder))
        if not at and bench not in allowed:
            raise Missing(f"bench {bench}: no run at a corner of {names}")
        if "{controller}" in what:
            what = what.format(controller=controller_text(run, bench))
        further.append((bench, fig, unit, what, at))

    # the model's own figures
    model = {}
    if (run / "spec" / "model").exists():
        for c in names:
            folder = run_folder(run, "model", c)
            if not folder.exists():
                raise Missing(f"model bench: no run at {c}")
            model[c] = bench_figures(folder)
    elif "model" not in allowed:
        raise Missing(f"{run / 'spec' / 'model'}: the model bench is not in the run")
    ber = {}
    ber_png = out / "ber.png"
    if (run / "spec" / "ber").exists():
        for folder in sorted((run / "spec" / "ber").iterdir()):
            ber[folder.name] = bench_figures(folder)
        if "typ" not in ber or "ber_10mv" not in ber["typ"]:
            raise Missing("ber bench: no ber_10mv at typ")
    elif "ber" not in allowed:
        raise Missing(f"{run / 'spec' / 'ber'}: the ber bench is not in the run")
    if not ber_png.exists() and "ber" not in allowed:
        raise Missing(f"{ber_png}: make ber draws it")

    # drawn cells
    drawn, undrawn = drawn_cells(root)
    cells = {}
    for cell in drawn:
        rp = run.parent / cell / "report.json"
        png = out / f"{cell}_layout.png"
        if not rp.exists():
            raise Missing(f"{rp}: the drawn cell's own sign-off run is not beside the run")
        if not png.exists():
            raise Missing(f"{png}: make layout-png draws it")
        rep = json.loads(rp.read_text())
        area = rep["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise Missing(f"{rp}: no {cell}.area_um2")
        cells[cell] = (rep["verdict"], area)

    # pins
    autir_rx = (root / "spice" / "autir_rx.spice").read_text()
    ports = subckt_ports(autir_rx, "autir_rx")
    if set(ports) != set(PINS):
        raise ValueError(f"autir_rx's ports {ports} differ from the pin table's {sorted(PINS)}")

    # curves
    written = []
    lna = lna_curves(run, corners)
    def mark(name):
        return ", ".join(summary[name]["marks"])
    plot_lna(lna, by_name, out / "datasheet_lna.png", run_name, mark("gain"))
    written.append("datasheet_lna.png")
    nf_png = out / "datasheet_nf.png"
    try:
        nf = nf_curves(run, corners)
        plot_nf(nf, by_name["nf"], nf_png, run_name, mark("nf"))
        written.append("datasheet_nf.png")
    except Missing:
        if "nf_curve" not in allowed:
            raise
        nf = None
        if nf_png.exists():
            nf_png.unlink()
    iw = int_weight_figures(run, corners)
    plot_int_weight(iw, by_name["int_kept"], out / "datasheet_int_weight.png", run_name, mark("int_kept"))
    written.append("datasheet_int_weight.png")
    cyc = rx_cycle(run, root)
    plot_rx_cycle(cyc, out / "datasheet_rx_cycle.png", run_name)
    written.append("datasheet_rx_cycle.png")
    wk = wake_run(run)
    plot_wake(wk, out / "datasheet_wake.png", run_name)
    written.append("datasheet_wake.png")

    # bench conditions from the rx deck at typical
    deck = (run_folder(run, "rx", "typ") / "run.sp").read_text()
    params = deck_params(deck)
    clk, gate = cyc["clk"], cyc["gate"]
    iref = re.search(r"^Biref\s.*I\s*=\s*([0-9.]+[a-z]*)", deck, flags=re.M | re.I)
    if not iref:
        raise ValueError("rx deck: no Biref source for IREF")
    # VTH: the same value in every rx and mc run (each corner and seed)
    vth_runs = sorted((run / "spec" / "rx").iterdir()) + sorted((run / "spec" / "mc").iterdir())
    for folder in vth_runs:
        d = (folder / "run.sp").read_text()
        v = pwl_at(d, "Vth", 0.0, deck_params(d))
        if abs(v - cyc["vth"]) > 1e-9:
            raise ValueError(f"{folder}: VTH {v} V, not the {cyc['vth']} V of rx at typ")

    L = []
    allowed_used = sorted(a for a in allowed if (
        (a == "model" and not model) or (a == "ber" and (not ber or not ber_png.exists())) or (a == "nf_curve" and nf is None)
        or (a == "pd" and summary["idd_pd"] is None)))
    note = ""
    if allowed_used:
        note = (" Written with --allow-missing " + " ".join(allowed_used) + ": not in the run are "
                + "; ".join(ALLOWABLE[a] for a in allowed_used) + "; each is marked so below.")
    L.append(f"_Generated by `{GENERATOR}` (`make datasheet`) from the {run_name} (report.json, "
             f"spec/values.csv and the benches' run folders); edit the generator, not this file.{note}_")
    L.append("")
    L.append("# AUTIR datasheet: impulse-radio UWB receiver macro in IHP SG13G2")
    L.append("")
    L.append(f"Every figure below comes from the {run_name}, whose verdict is SIGNOFF "
             f"{report['verdict']}{' (every failing item is on the pending list)' if report['verdict'] == 'OPEN' else ''}, "
             "and from the drawn cells' own sign-off runs beside it. Each figure is marked by the netlist it ran on:")
    L.append("")
    L.append("- **extracted**: every cell of the bench is a drawn cell's extraction (Magic, capacitance "
             f"only, parallel fingers merged): {', '.join(drawn)};")
    L.append(f"- **schematic**: the bench holds blocks on their schematics: {', '.join(undrawn)} (not "
             f"drawn yet) and the kit's logic cells from their SPICE netlists, with the drawn cells "
             f"({', '.join(drawn)}) extracted;")
    L.append("- **model**: the behavioural model;")
    L.append("- **RTL**: the calibration controller's logic simulation;")
    L.append("- **layout**: the calibration controller placed and routed by OpenROAD (the flow bench), "
             "timed by OpenSTA with the router's parasitics at the kit's Liberty corners.")
    L.append("")

    # summary
    def worst(name):
        s = summary[name]
        r = by_name[name]
        return s["min"] if r["min"] is not None else s["max"]
    g, n, tv = worst("gain"), worst("nf"), worst("t_valid")
    L.append("## Summary")
    L.append("")
    L.append("AUTIR is an energy-detection receiver macro for on-off keyed impulse radio: one Gaussian "
             "monocycle P(t) = (t/tau) exp(-(t/tau)^2), tau = 56 ps (spectrum peak 4 GHz, band 3.1 to "
             "5.0 GHz), is a '1' bit, at 100 Mb/s. An inductively degenerated, shunt-peaked nMOS cascode "
             "LNA with a band-pass LC-ladder match (inductors lumped, Q = 10, outside the drawn core) "
             "drives a MOS Gilbert-cell squarer; a folded-cascode integrate-and-dump on cap_cmim "
             "integrates over a 1 ns gate; a preamplified latched comparator decides against VTH; a "
             "6-bit trim DAC nulls the zero-level, set by the calibration controller after EN. It runs "
             "from one 1.2 V supply on sg13_lv MOS, and EN low powers it down. Pulse amplitudes are "
             "peak voltages available at a matched input (half the 50 ohm source's open-circuit voltage).")
    L.append("")
    L.append(f"- LNA gain >= {fmt(g[0])} dB over the band at every corner ({g[1]} the lowest), NF at "
             f"4 GHz <= {fmt(n[0])} dB ({n[1]}), {mark('gain')}.")
    e10, e70, emc = worst("errors_10mv"), worst("errors_70mv"), worst("mismatch_errors")
    L.append(f"- Bit errors in 16 pseudo-random bits after trim, most over the corners: {fmt(e10[0])} at "
             f"10 mV, {fmt(e70[0])} at 70 mV; wrong decisions on the mismatch bench, most over "
             f"{by_name['mismatch_errors']['samples']} seeds: {fmt(emc[0])}. EN to VALID at most "
             f"{fmt(tv[0])} ns ({tv[1]}), calibration included.")
    if summary["power"] is not None:
        active = f"Active power {fmt(summary['power']['min'][0])} mW at typ ({controller_text(run, by_name['power']['bench'])})"
    else:
        rx_power = next(at for b, f, _, _, at in further if (b, f) == ("rx", "power_vdd_mw"))
        active = (f"Active power: the specification's row reads the bench {by_name['power']['bench']}, not built "
                  f"yet; the rx bench gives {fmt(rx_power['typ'][0])} mW at typ ({controller_text(run, 'rx')})")
    if summary["idd_pd"] is not None:
        pd_text = (f"power-down current {fmt(summary['idd_pd']['min'][0])} uA at fast_hot "
                   f"({controller_text(run, 'pd')})")
    else:
        pd_text = "power-down current: not in the run (its pd run gave no figure)"
    L.append(f"- {active}; {pd_text}.")
    L.append("- Drawn: " + ", ".join(f"{c} {fmt(a)} um^2" for c, (_, a) in cells.items()) + ".")
    L.append("")

    # pins
    L.append("## Pins")
    L.append("")
    L.append("The ports of the macro's subcircuit `autir_rx` (spice/autir_rx.spice), in its order, as "
             "the architecture's Macro ports give them.")
    L.append("")
    L.append("| pin | direction | domain | function |")
    L.append("|---|---|---|---|")
    for p in ports:
        pin, d, dom, what = PINS[p]
        L.append(f"| {pin} | {d} | {dom} | {what} |")
    L.append("")

    # operating conditions
    L.append("## Operating conditions")
    L.append("")
    L.append("The specification's corners (signoff/autir.limits.toml); each row is judged at every one "
             "of them, except the rows that name fewer, as the specification does:")
    L.append("")
    L.append("| corner | MOS | VDD (V) | temperature (C) | resistors, capacitors |")
    L.append("|---|---|---|---|---|")
    for c in corners:
        L.append(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | "
                 f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
    L.append("")
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    L.append(f"Supply {fmt(min(vdds))} to {fmt(max(vdds))} V, {fmt(min(temps))} to {fmt(max(temps))} C. "
             "Cold at a high supply the comparator's power-down detector holds it partly or wholly "
             "powered down, and decisions are lost: every decision is wrong at -20 C with 1.26 and "
             "1.32 V and at 0 C with 1.32 V (tt and ss, and ff at 1.32 V and -20 C), and 70 mV '1's "
             "are lost at -20 C with 1.2 V (ss). This is open (signoff/pending). "
             "The benches drive the pins as follows (the rx bench's deck at typ, as run):")
    L.append("")
    L.append("- Package: every pad (VDD, VDD_LNA, VSS, VSS2 and RFIN) reaches the board through its own bond "
             "wire, 1 nH in series with 0.2 ohm, from an ideal board supply with no decoupling at the macro but "
             "its own (benches/package.spice); every bench with the LNA powers the macro so.")
    L.append(f"- CLK: {fmt(1e-6 / clk['period'])} MHz, {fmt(clk['rise'] * 1e12)} ps edges, rising at "
             f"{fmt(clk['delay'] * 1e9)} ns; the comparator latches at its fall.")
    L.append(f"- GATE: high from {fmt(gate['delay'] * 1e9)} ns after each CLK rise for "
             f"{fmt((gate['rise'] + gate['width']) * 1e9)} ns (at 50 %), {fmt(gate['rise'] * 1e12)} ps edges.")
    L.append(f"- IREF: {fmt(spice_number(iref.group(1)) * 1e6)} uA from the reference's own supply "
             "through a source with about 30 mV of compliance.")
    L.append(f"- VTH: {fmt(cyc['vth'])} V while receiving, the same in each of the {len(vth_runs)} rx and mc "
             "runs (every corner and seed).")
    L.append("- RFIN: a 50 ohm source; the receiving benches add seeded noise (the source's, scaled by "
             "the LNA's noise factor, and the squarer's and integrator's as currents at the integrator's inputs).")
    L.append("")

    # electrical characteristics
    L.append("## Electrical characteristics")
    L.append("")
    L.append("Min and max over the corners (or seeds) with the corner where each falls, typ at the typical "
             "corner; a row bound at one corner shows its value in the column its limit bounds. State "
             "as the sign-off run judged the row.")
    L.append("")
    head = ["| parameter | conditions | min | typ | max | limit | unit | netlist | state |",
            "|---|---|---|---|---|---|---|---|---|"]
    groups = [("The specification's rows", [r for r in rows if r["locked"] and not r["stretch"]]),
              ("Stretch rows (printed, gating nothing)", [r for r in rows if r["stretch"]]),
              ("The project's own rows (the architecture's budgets and the design reviews)",
               [r for r in rows if not r["locked"]])]
    for title, rs in groups:
        L.append(f"### {title}")
        L.append("")
        L += head
        for r in rs:
            s = summary[r["name"]]
            L.append(row_line(r, s, states.get(r["name"], "not built yet"), allowed))
        L.append("")
    L.append("### Further figures the benches print")
    L.append("")
    L.append("| figure | bench | " + " | ".join(names) + " | unit | netlist |")
    L.append("|---|---|" + "---|" * len(names) + "---|---|")
    for bench, fig, unit, what, at in further:
        cols = [fmt(at[c][0]) if c in at else
                "(no value)" if run_folder(run, bench, c).exists() else "(not run)" for c in names]
        marks = sorted({m for _, m in at.values()})
        L.append(f"| {what} | {bench} | " + " | ".join(cols) + f" | {unit} | {', '.join(marks)} |")
    L.append("")
    ran = {b: [c for c in names if run_folder(run, b, c).exists()] for b, _, _, _, _ in further}
    partial = sorted({(b, ", ".join(ran[b])) for b in ran if len(ran[b]) < len(names)})
    if partial:
        L.append("Benches run at fewer corners (those their rows name): "
                 + "; ".join(f"{b} at {cs}" for b, cs in partial) + ".")
    L.append("")

    # model
    L.append("## Model and bit error rate")
    L.append("")
    if model:
        mnames = list(model[names[0]])
        L.append("The model bench's figures at each corner (as it prints them; the model predicts the "
                 "integrator's charge at the window's end from these block figures):")
        L.append("")
        L.append("| figure | " + " | ".join(names) + " |")
        L.append("|---|" + "---|" * len(names))
        for k in mnames:
            for c in names:
                if k not in model[c]:
                    raise Missing(f"model at {c}: figure {k} not printed (it is at {names[0]})")
            L.append(f"| {k} | " + " | ".join(fmt(model[c][k]) for c in names) + " |")
        L.append("")
    else:
        L.append("The model bench is not in this run: its block "
                 "figures and its error against the transistors are not in this run.")
        L.append("")
    if ber:
        L.append("| ber bench | " + " | ".join(sorted(ber)) + " |")
        L.append("|---|" + "---|" * len(ber))
        for k in sorted({k for f in ber.values() for k in f}):
            L.append(f"| {k} | " + " | ".join(fmt(ber[c][k]) if k in ber[c] else "(not printed)" for c in sorted(ber)) + " |")
        L.append("")
    else:
        L.append("The ber bench is not in this run: the bit error rate at "
                 "10 mV and the amplitude of BER 1e-3 are not in this run.")
        L.append("")
    if ber_png.exists():
        L.append("Bit error rate against amplitude on the model, one curve a corner, with the ideal energy "
                 "detector (NF 5 dB, 1 ns window) for reference (make ber):")
        L.append("")
        L.append("![BER against amplitude](ber.png)")
    else:
        L.append("doc/ber.png (make ber) is not built yet.")
    L.append("")

    # timing
    L.append("## Timing")
    L.append("")
    L.append("Each bit is one CLK cycle (the architecture, Timing): CLK rises at 0; GATE is high for 1 ns "
             "from 1.5 ns, with the pulse at its centre as it reaches the integrator; the integrator holds "
             "from the gate's end; the comparator latches at the CLK fall (5 ns); the dump follows, ending "
             "before the next gate; the controller registers the decision at the next CLK rise, so DOUT "
             "lags its window by one cycle.")
    L.append("")
    L.append("Wake-up: EN must be low while VDD comes up. EN rises and the bias turns on at once; the controller leaves reset after two CLK "
             "edges, waits 10 cycles for the bias, then searches the trim code from 32, MSB first (bits 5 "
             "to 2 on one empty window each, the code lowered by 2 and the 4-LSB step repeated on a majority "
             "of three, bits 1 and 0 on a majority of three), with CAL high; it then drops CAL and raises "
             "VALID two cycles later, at the 27th CLK edge after EN, with the decision of the first window "
             "that has the threshold's charge (an empty window, so DOUT reads '0' as VALID rises): every "
             "DOUT sampled while VALID is high is a decision with the threshold on. EN low at any time "
             "resets the controller and powers the macro down. Send no pulse before VALID.")
    L.append("")
    tvs = ", ".join(f"{fmt(e['value'])} ns at {e['where']}" for e in values["t_valid"])
    L.append(f"EN to VALID (wake bench, {mark('t_valid')}): {tvs}; final trim code at typ "
             f"{int(wk['figs']['trim_code'])}.")
    L.append("")
    L.append("![wake-up at typ](datasheet_wake.png)")
    L.append("")
    L.append("One receive cycle at typ: sq_in, the integrator's output vip - vin and DOUT:")
    L.append("")
    L.append("![one cycle at typ](datasheet_rx_cycle.png)")
    L.append("")

    # curves
    L.append("## Curves")
    L.append("")
    L.append("LNA gain from the source's available voltage to sq_in, and S11, with the squarer as load "
             f"(lna bench, {mark('gain')}; the band grey):")
    L.append("")
    L.append("![LNA gain and S11](datasheet_lna.png)")
    L.append("")
    if nf is not None:
        L.append(f"Noise figure with the squarer as load, source at 290 K (noise bench, {mark('nf')}; the "
                 "drawn gate's resistance in series with the input device):")
        L.append("")
        L.append("![noise figure](datasheet_nf.png)")
    else:
        L.append("Noise figure over frequency: not in this run (its noise bench ran at 4 GHz only; the "
                 "bench writes the sweep, noise_sweep.txt, from the next run on). NF at 4 GHz is in the "
                 "table above.")
    L.append("")
    L.append("The integrator's weight over the gate: the fraction of a 10 fC test charge, injected at five "
             "points of the integration window, kept on the integration node at the latch (int_weight "
             f"bench, {mark('int_kept')}):")
    L.append("")
    L.append("![integrator weight](datasheet_int_weight.png)")
    L.append("")

    # layout
    L.append("## Layout")
    L.append("")
    L.append("| cell | area (um^2) | its own sign-off (DRC, LVS, extraction, its row) |")
    L.append("|---|---|---|")
    for cell, (verdict, area) in cells.items():
        L.append(f"| {cell} | {fmt(area)} | SIGNOFF {verdict} |")
    L.append("")
    L.append(f"Not drawn yet: {', '.join(undrawn)}.")
    L.append("")
    for cell in cells:
        L.append(f"![{cell}]({cell}_layout.png)")
        L.append("")

    # open
    L.append("## Open")
    L.append("")
    failing = [i for i in report["checks"]["spec"]["items"] if i["status"] != "pass"]
    if failing:
        L.append("Rows the run did not meet:")
        L.append("")
        for i in failing:
            L.append(f"- {i['name']}: {i['text']}")
        L.append("")
    L.append("The project's pending list (signoff/pending, as committed with this datasheet):")
    L.append("")
    for key, reason in pending:
        L.append(f"- **{key}**: {reason}")
    L.append("")

    (out / "datasheet.md").write_text("\n".join(L))
    return ["datasheet.md"] + written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path, help="the sign-off run's folder, e.g. build/signoff/autir")
    ap.add_argument("--run-name", default=None)
    ap.add_argument("--out", type=Path, default=Path("doc"))
    ap.add_argument("--allow-missing", action="append", default=[], choices=sorted(ALLOWABLE))
    a = ap.parse_args(argv)
    here = Path(__file__).resolve().parent.parent
    try:
        files = build(a.run, a.out, a.run_name, set(a.allow_missing), here)
    except (Missing, ValueError, OSError, KeyError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    for f in files:
        print(f"wrote {a.out / f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
