"""Post script of the rx bench: reads rx_wave.txt from the run folder and prints figures.

Run by signoff after each rx run (cwd: the project's root, run folder in $SIGNOFF_DIR).
Figures: errors_10mv, errors_70mv, power_mw, t_valid_ns, q10_fc, q_th_fc, q1_min_fc,
q0_max_fc, margin1_sigma, margin0_sigma, trim_code, cm_end_v. See benches/rx.sp.
Exits non-zero when the waveform file is missing or malformed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402

NAMES = ["en", "valid", "dout", "vd", "vcm", "idd", "vdd", "t5", "t4", "t3", "t2", "t1", "t0", "rfin", "sq_in"]
FIRST = 32          # first data cycle (benches/gen_rx_stimulus.py)
SIGMA_N_FC = 0.50   # bbnoise at typical, before charge sharing (conservative here)


def expected_bits(name="rx"):
    """The bits written into benches/NAME_stimulus.inc by its generator."""
    text = (Path(__file__).resolve().parent.parent / "benches" / f"{name}_stimulus.inc").read_text()
    line = next(l for l in text.splitlines() if l.startswith("* bits"))
    return np.array([int(c) for c in line.split(":")[1].strip()])


def main(argv):
    """argv: [STIMULUS FIRST] for a variant of the rx bench (default: rx 32)."""
    stimulus, first = (argv[0], int(argv[1])) if argv else ("rx", FIRST)
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = d.read_wrdata(run / "rx_wave.txt", NAMES)
    t = w["en"][0]
    vdd = float(np.median(w["vdd"][1]))
    bits = expected_bits(stimulus)
    got = d.decisions(t, w["dout"][1], w["valid"][1], vdd, first, len(bits))
    errors_10mv = d.count_errors(bits[:16], got[:16])
    errors_70mv = d.count_errors(bits[16:], got[16:])
    t_en = d.crossing(t, w["en"][1], vdd / 2)
    t_valid = d.crossing(t, w["valid"][1], vdd / 2, after=t_en)
    power_mw = -d.average(t, w["idd"][1], first * 10e-9, (first + 32) * 10e-9) * vdd * 1e3
    c_int = d.deck_figure(run / "run.log", "c_int_ff") * 1e-15
    q = d.window_charge_fc(t, w["vd"][1], first, 16, c_int=c_int)
    b = bits[:16]
    q1, q0 = q[b == 1], q[b == 0]
    code = d.trim_code([d.sample(t, w[n][1], (first - 0.5) * 10e-9) for n in ["t5", "t4", "t3", "t2", "t1", "t0"]], vdd)
    cm_end = float(d.sample(t, w["vcm"][1], (first - 1) * 10e-9 + 2.55e-9))
    figures = {
        "errors_10mv": errors_10mv,
        "errors_70mv": errors_70mv,
        "power_mw": power_mw,
        "t_valid_ns": (t_valid - t_en) * 1e9,
        "q10_fc": q1.mean() - q0.mean(),
        "q_th_fc": -q0.mean(),
        "q1_min_fc": q1.min(),
        "q0_max_fc": q0.max(),
        "margin1_sigma": q1.min() / SIGMA_N_FC,
        "margin0_sigma": -q0.max() / SIGMA_N_FC,
        "trim_code": code,
        "cm_end_v": cm_end,
    }
    print("bits read:     " + "".join("x" if g < 0 else str(g) for g in got))
    print("bits expected: " + "".join(map(str, bits)))
    return 0 if d.print_figures(figures) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
