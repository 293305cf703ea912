"""The model's block runs: ngspice decks in benches/model/, run at the sign-off's corner.

Each deck includes $SIGNOFF_HEADER (the corner's models, temperature and vdd) and
$SIGNOFF_NETLIST (the cells that the bench lists: the drawn lna_core and squarer extracted,
the others as their schematics), and may include $ROOT (the project) and $PDK_ROOT files.
run_deck() writes the deck with those tokens filled into its own folder under the run
folder, runs ngspice there (one thread: signoff's .spiceinit sets it) and reads back what it
printed. Any ngspice error, a missing figure or file, or a value that is not finite raises
BlockRunError: the bench then exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import rf  # noqa: E402

DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)


class BlockRunError(RuntimeError):
    """A block run failed, or what it wrote can't be read."""


def tokens():
    """The deck tokens and what they stand for (longest first, so none is a prefix)."""
    env = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)} (the bench runs under signoff)")
    return [("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"]), ("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
            ("$PDK_ROOT", env["PDK_ROOT"]), ("$ROOT", str(ROOT))]


def run_deck(name, run_dir, files=None):
    """Run benches/model/NAME.sp in RUN_DIR/NAME; files: {file name: text} written beside it.
    Returns (folder, log text, {figure: value} of the deck's "name = value" lines, last
    value of each name)."""
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / f"{name}.sp").read_text()
    for token, value in tokens():
        text = text.replace(token, value)
    (folder / "run.sp").write_text(text)
    for fname, body in (files or {}).items():
        (folder / fname).write_text(body)
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {proc.returncode} (see {folder}/run.log)")
    bad = [line for line in log_text.splitlines() if ERROR.search(line)]
    if bad:
        raise BlockRunError(f"{name}: ngspice reported: {bad[0].strip()} (see {folder}/run.log)")
    figures = {}
    for line in log_text.splitlines():
        hit = FIGURE.match(line)
        if hit:
            figures[hit.group(1)] = float(hit.group(2))
    return folder, log_text, figures


def need(figures, names, deck):
    """The named figures, each finite; BlockRunError if one is missing."""
    out = {}
    for n in names:
        if n not in figures or not math.isfinite(figures[n]):
            raise BlockRunError(f"{deck}: no finite figure {n}")
        out[n] = figures[n]
    return out


def table(log_text, tag, width, deck):
    """Rows "TAG v1 v2 ..." of a deck's echo lines, as an array of `width` columns."""
    rows = []
    for line in log_text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != width + 1:
                raise BlockRunError(f"{deck}: malformed line {line!r}")
            try:
                rows.append([float(p) for p in parts[1:]])
            except ValueError:
                raise BlockRunError(f"{deck}: unparsed line {line!r}") from None
    if not rows:
        raise BlockRunError(f"{deck}: no {tag} lines")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BlockRunError(f"{deck}: a {tag} value is not finite")
    return a


# --- the block runs ---------------------------------------------------------------------

def lna(run_dir):
    """LNA sweep: freq, H (complex, from the open-circuit voltage), onoise, inoise."""
    folder, log, fig = run_deck("lna", run_dir)
    f = need(fig, ["idd_lna_ma", "vsq_dc_v", "t_rs_k"], "lna")
    if abs(f["t_rs_k"] - rf.T0) > 0.01:
        raise BlockRunError(f"lna: the source resistor is at {f['t_rs_k']:g} K, not {rf.T0:g} K")
    try:
        freq, v = rf.read_wrdata(folder / "lna_h.txt", ["v(vs)", "v(sq_in)"], is_complex=True)
        fn, nv = rf.read_wrdata(folder / "lna_noise.txt", ["onoise_spectrum", "inoise_spectrum"], is_complex=False)
    except (OSError, ValueError) as e:
        raise BlockRunError(f"lna: {e}") from None
    if len(fn) != len(freq) or np.max(np.abs(fn - freq)) > 1.0:
        raise BlockRunError("lna: the noise sweep's frequencies differ from the .ac's")
    return {"freq": freq, "h": v["v(sq_in)"] / v["v(vs)"], "onoise": nv["onoise_spectrum"],
            "inoise": nv["inoise_spectrum"], **f}


def lna_tones(run_dir):
    """LNA tone bursts: rows (k, f, a, y), y sq_in's fundamental amplitude."""
    _, log, _ = run_deck("lna_tones", run_dir)
    return table(log, "lna_tone", 4, "lna_tones")


def int_weight(run_dir):
    """Integrator: weight table (t, w_end, w_latch), window, C_int, LSB, zero-levels, threshold."""
    _, log, fig = run_deck("int_weight", run_dir)
    f = need(fig, ["iop_dc_v", "ion_dc_v", "t_on_s", "t_off_s", "c_int_ff", "lsb_fc", "zero_fc",
                   "zero_vth_fc", "qth_fc", "droop"], "int_weight")
    w = table(log, "weight", 4, "int_weight")
    return {"t_w": w[:, 1], "w_end": w[:, 2], "w_latch": w[:, 3], **f}


def squarer(run_dir, viop, vion):
    """Squarer tones: rows (k, f, a, i_avg, i_base)."""
    params = f"* the integrator's level at iop/ion (the model's int_weight run)\n.param viop={viop:.6f} vion={vion:.6f}\n"
    _, log, _ = run_deck("squarer", run_dir, {"params.inc": params})
    return table(log, "tone", 5, "squarer")


def bbnoise(run_dir):
    """Device noise of one window and the comparator's offset."""
    _, log, fig = run_deck("bbnoise", run_dir)
    return need(fig, ["sigma_n_fc", "sig_white_fc", "sig_held_fc", "sig_cmp_fc", "c_int_ff",
                      "cmp_uv", "cmp_os_uv"], "bbnoise")


def window(run_dir, pulse_inc):
    """The transistor window: the pulse's charge at the window's end and at the latch."""
    _, log, fig = run_deck("window", run_dir, {"pulse.inc": pulse_inc})
    return need(fig, ["c_int_ff", "t_off_s", "q_end_fc", "q_latch_fc", "zero_vth_fc"], "window")
