"""Post script of the rx bench: reads rx_wave.txt from the run folder and prints figures.

Run by signoff after each rx run (cwd: the project's root, run folder in $SIGNOFF_DIR).
Figures: errors_10mv, errors_70mv (the decision at VALID's rise counts in errors_10mv:
bit_errors, below), valid_rise_window, valid_rise_bit, power_vdd_mw (the board supply into
the VDD pads over the data part; the controller runs in d_cosim and draws nothing),
supply_ripple_mv (VDD - VSS at the macro, peak to peak over the data part), t_valid_ns,
c_int_ff, q10_fc, q_th_fc, q1_min_fc, q0_max_fc, residual_fc, margin1_sigma, margin0_sigma,
isi_fc, trim_code, cm_end_v. See benches/rx.sp.
Exits non-zero when the waveform file is missing or malformed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402

NAMES = ["en", "valid", "dout", "vd", "vcm", "idd", "vsup", "t5", "t4", "t3", "t2", "t1", "t0", "rfin", "sq_in"]
FIRST = 32          # first data cycle (benches/gen_rx_stimulus.py)
# sigma_n, one window's noise as charge on C_int at the latch: the largest of the four
# corners in the bbnoise bench (slow_hot, 0.449 fC on the integration node, bbnoise run of
# 2026-12-21); every corner's margins are counted in it, the conservative choice
SIGMA_N_FC = 0.449


def expected_bits(name="rx"):
    """The bits written into benches/NAME_stimulus.inc by its generator."""
    text = (Path(__file__).resolve().parent.parent / "benches" / f"{name}_stimulus.inc").read_text()
    line = next(l for l in text.splitlines() if l.startswith("* bits"))
    return np.array([int(c) for c in line.split(":")[1].strip()])


def bit_errors(t, w, vdd, bits, first):
    """Bit errors of the frame: the decision at VALID's rise (an empty window before the data,
    so '0'; design review H1), then the data bits. errors_10mv counts the VALID-rise
    decision and the first 16 bits (the first part of the frame, at 10 mV), errors_70mv the
    last 16. The empty windows between the two are not counted: the bench puts its reference
    charge for C_int into one of them (benches/rx.sp). Returns (figures, expected, got)."""
    w0, expected, got = d.frame_decisions(t, w["dout"][1], w["valid"][1], vdd, first, bits)
    n = len(expected) - len(bits)    # 1 with a VALID-rise decision before the data, else 0
    figures = {
        "errors_10mv": d.count_errors(expected[:n + 16], got[:n + 16]),
        "errors_70mv": d.count_errors(expected[n + 16:], got[n + 16:]),
        "valid_rise_window": w0,
        "valid_rise_bit": got[0] if n else (got[w0 - first] if w0 - first < len(got) else -1),
    }
    return figures, expected, got


def main(argv):
    """argv: [STIMULUS FIRST] for a variant of the rx bench (default: rx 32)."""
    stimulus, first = (argv[0], int(argv[1])) if argv else ("rx", FIRST)
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = d.read_wrdata(run / "rx_wave.txt", NAMES)
    t = w["en"][0]
    vdd = float(np.median(w["vsup"][1]))
    bits = expected_bits(stimulus)
    errs, expected, got = bit_errors(t, w, vdd, bits, first)
    t_en = d.crossing(t, w["en"][1], vdd / 2)
    t_valid = d.crossing(t, w["valid"][1], vdd / 2, after=t_en)
    # the board supply's power (its own voltage, the bond wires' loss included) over the data part
    data = (t >= first * 10e-9) & (t <= (first + 32) * 10e-9)
    v_board = d.deck_figure(run / "run.log", "v_board")
    power_vdd_mw = -d.average(t, w["idd"][1], first * 10e-9, (first + 32) * 10e-9) * v_board * 1e3
    ripple_mv = float(np.ptp(w["vsup"][1][data])) * 1e3
    c_int = d.deck_figure(run / "run.log", "c_int_ff") * 1e-15
    q = d.window_charge_fc(t, w["vd"][1], first, 16, c_int=c_int)
    b = bits[:16]
    q1, q0 = q[b == 1], q[b == 0]
    # the decision level: four empty windows with VTH at 0 V after the data (cycles 65 to 68)
    residual = float(np.mean(d.window_charge_fc(t, w["vd"][1], first + 33, 4, c_int=c_int)))
    code = d.trim_code([d.sample(t, w[n][1], (first - 0.5) * 10e-9) for n in ["t5", "t4", "t3", "t2", "t1", "t0"]], vdd)
    cm_end = float(d.sample(t, w["vcm"][1], (first - 1) * 10e-9 + 2.55e-9))
    # memory (design review F3): the empty windows right after a 70 mV '1' against the mean
    # of the other empty windows of the run (both halves)
    qa = d.window_charge_fc(t, w["vd"][1], first, 32, c_int=c_int)
    strong = np.zeros(32, dtype=bool)
    strong[16:] = bits[16:] == 1
    after_strong = np.concatenate([[False], strong[:-1]])
    empty = bits == 0
    after1 = qa[empty & after_strong]
    others = qa[empty & ~after_strong]
    if len(after1) == 0 or len(others) == 0:
        raise ValueError("the pattern has no empty window after a 70 mV '1', or no other")
    figures = {
        **errs,
        "power_vdd_mw": power_vdd_mw,
        "supply_ripple_mv": ripple_mv,
        "t_valid_ns": (t_valid - t_en) * 1e9,
        "c_int_ff": c_int * 1e15,
        "q10_fc": q1.mean() - q0.mean(),
        "q_th_fc": -q0.mean(),
        "q1_min_fc": q1.min(),
        "q0_max_fc": q0.max(),
        "residual_fc": residual,
        "margin1_sigma": (q1.mean() - residual) / SIGMA_N_FC,
        "margin0_sigma": (residual - q0.mean()) / SIGMA_N_FC,
        "isi_fc": after1.mean() - others.mean(),
        "trim_code": code,
        "cm_end_v": cm_end,
    }
    print(f"bits read: window {errs['valid_rise_window']} (VALID's rise), then cycles {first} on")
    print("bits read:     " + "".join("x" if g < 0 else str(g) for g in got))
    print("bits expected: " + "".join(map(str, expected)))
    return 0 if d.print_figures(figures) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
