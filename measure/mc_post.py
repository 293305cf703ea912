"""Post script of the mc bench: reads mc_wave.txt from the run folder and prints figures.

Figures: errors, trim_code, residual_fc, q10_fc, q_th_fc, margin1_sigma and margin0_sigma
(the mean 10 mV '1' above the decision and the decision above the mean empty window, in the
sigma_n of measure/rx_post.py), charges on the corner's C_int that the deck prints (see
benches/mc.sp). Exits non-zero
when the waveform file is missing or malformed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402
from measure.rx_post import SIGMA_N_FC, expected_bits  # noqa: E402

NAMES = ["en", "valid", "dout", "vd", "vdd", "t5", "t4", "t3", "t2", "t1", "t0"]
FIRST = 28          # first test window (benches/gen_rx_stimulus.py)
RESIDUAL = 37       # first of the four empty windows with VTH at 0 V


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = d.read_wrdata(run / "mc_wave.txt", NAMES)
    t = w["en"][0]
    vdd = float(np.median(w["vdd"][1]))
    bits = expected_bits("mc")
    got = d.decisions(t, w["dout"][1], w["valid"][1], vdd, FIRST, len(bits))
    c_int = d.deck_figure(run / "run.log", "c_int_ff") * 1e-15
    q = d.window_charge_fc(t, w["vd"][1], FIRST, len(bits), c_int=c_int)
    res = d.window_charge_fc(t, w["vd"][1], RESIDUAL, 4, c_int=c_int)
    code = d.trim_code([d.sample(t, w[n][1], (FIRST - 0.5) * 10e-9) for n in ["t5", "t4", "t3", "t2", "t1", "t0"]], vdd)
    figures = {
        "errors": d.count_errors(bits, got),
        "trim_code": code,
        "residual_fc": float(np.mean(res)),
        "q10_fc": float(q[bits == 1].mean() - q[bits == 0].mean()),
        "q_th_fc": float(-q[bits == 0].mean()),
        "margin1_sigma": float(q[bits == 1].mean() / SIGMA_N_FC),
        "margin0_sigma": float(-q[bits == 0].mean() / SIGMA_N_FC),
    }
    print("bits read:     " + "".join("x" if g < 0 else str(g) for g in got))
    print("bits expected: " + "".join(map(str, bits)))
    return 0 if d.print_figures(figures) else 1


if __name__ == "__main__":
    sys.exit(main())
