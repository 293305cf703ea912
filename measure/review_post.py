"""Post script of the review decks in benches/review/ (design review R3 and R7).

    python3 measure/review_post.py frozen   benches/review/r7_frozen.sp
    python3 measure/review_post.py glitch   benches/review/r7_glitch.sp
    python3 measure/review_post.py r3       benches/review/r3_sawtooth.sp
Reads the waveform files the deck wrote in $SIGNOFF_DIR and prints figures as
name = number; each deck's header names them. Exits non-zero when a file is missing or
malformed or a figure can't be measured.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402
from measure import wake_post as wp  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
R3_RUNS = 7     # calibrations in benches/review/r3_sawtooth.sp
R3_AFTER = 6    # empty windows after each VALID


def c_int():
    """C_int (F), the integration node's capacitance that the deck measured and printed."""
    return d.deck_figure(RUN / "run.log", "c_int_ff") * 1e-15


def frozen():
    w = d.read_wrdata(RUN / "frozen_wave.txt", ["en", "vdd", "vd"])
    t = w["en"][0]
    vd = w["vd"][1]
    c = c_int()
    q = {k: wp.cycle_q_fc(t, vd, k, c) for k in range(0, 206)}
    print("zero-level at each latch (cycle start ns: fC), code 32 up to cycle 199, 33 after:")
    for k in range(0, 206):
        print(f"  {k * 10:5d} ns: {q[k]:+.4f}")
    z_2us = np.mean([q[k] for k in range(195, 200)])
    z_33 = np.mean([q[k] for k in range(201, 206)])
    lsb = z_2us - z_33              # code 33 pushes vip - vin down by one LSB
    first, last = 12, 24            # first and last search windows (cycles from 120, 240 ns)
    after = [abs(q[k] - z_2us) for k in range(first, 200)]
    return {
        "drift_first_lsb": (q[first] - z_2us) / lsb,
        "drift_last_lsb": (q[last] - z_2us) / lsb,
        "drift_max_after_lsb": max(after) / lsb,
        "z_first_fc": q[first],
        "z_2us_fc": z_2us,
        "lsb_fc": lsb,
    }


def glitch():
    w = d.read_wrdata(RUN / "glitch_wave.txt", wp.NAMES)
    t = w["en"][0]
    vdd = float(np.median(w["vdd"][1]))
    en = w["en"][1]
    t_fall1 = d.crossing(t, en, vdd / 2, rising=False)
    # controller reset at the glitch: trim back to 32 and CAL high, within a few ns
    k_fall = t_fall1 + 3e-9
    code_reset = d.trim_code([d.sample(t, w[n][1], k_fall) for n in wp.BITS], vdd)
    cal_reset = float(d.sample(t, w["cal"][1], k_fall))
    valid_at_fall1 = float(d.sample(t, w["valid"][1], t_fall1))
    # second calibration: from the second EN rise, four empty windows after VALID
    figs, t_en2, t_valid2 = wp.wake_figures(t, w, c_int(), n_after=4, en_edge=2)
    # VALID's fall at the second EN fall (after the second VALID)
    t_fall2 = d.crossing(t, en, vdd / 2, rising=False, after=t_valid2)
    t_vfall = d.crossing(t, w["valid"][1], vdd / 2, rising=False, after=t_valid2)
    return {
        "valid_at_glitch_v": valid_at_fall1,
        "code_3ns_after_glitch": code_reset,
        "cal_3ns_after_glitch_v": cal_reset,
        "t_valid_after_glitch_ns": figs["t_valid_ns"],
        "trim_code": figs["trim_code"],
        "residual_fc": figs["residual_fc"],
        "valid_fall_ns": (t_vfall - t_fall2) * 1e9,
    }


def r3():
    w = d.read_wrdata(RUN / "r3_wave.txt", wp.NAMES + ["ios"])
    t = w["en"][0]
    rows = []
    for j in range(R3_RUNS):
        figs, _, t_valid = wp.wake_figures(t, w, c_int(), n_after=R3_AFTER, en_edge=j + 1)
        i_os = float(d.sample(t, w["ios"][1], t_valid)) * 1e-6
        rows.append((i_os, figs))
    print("  i_os uA   code   residual fC   sigma fC   t_valid ns")
    for i_os, f in rows:
        print(f"  {i_os * 1e6:+6.2f}  {f['trim_code']:5d}   {f['residual_fc']:+9.4f}   "
              f"{f['sigma_q_fc']:8.4f}   {f['t_valid_ns']:8.2f}")
    # One LSB from the sweep itself: residual = a - k i_os - lsb (code - c0), least squares
    # over the calibrations (the codes move in steps while i_os moves evenly, so the
    # three terms are apart once at least two codes occur).
    i_arr = np.array([r[0] for r in rows]) * 1e6
    c_arr = np.array([r[1]["trim_code"] for r in rows], dtype=float)
    q_arr = np.array([r[1]["residual_fc"] for r in rows])
    m = np.column_stack([np.ones_like(i_arr), -i_arr, -(c_arr - c_arr.mean())])
    coef, _, rank, _ = np.linalg.lstsq(m, q_arr, rcond=None)
    if rank < 3:
        raise ValueError("the sweep's codes don't separate the LSB from the offset slope")
    lsb = float(coef[2])
    print(f"fit: one LSB {lsb:.4f} fC, offset slope {coef[1]:.4f} fC per uA of i_os")
    print("  residual in LSB: " + " ".join(f"{f['residual_fc'] / lsb:+.3f}" for _, f in rows))
    res = np.array([f["residual_fc"] / lsb for _, f in rows])
    codes = np.array([f["trim_code"] for _, f in rows])
    return {
        "sawtooth_max_lsb": float(np.max(np.abs(res))),
        "codes_spanned": int(codes.max() - codes.min()),
        "lsb_fc": lsb,
        "slope_fc_per_ua": float(coef[1]),
    }


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    fn = {"frozen": frozen, "glitch": glitch, "r3": r3}.get(mode)
    if fn is None:
        print(f"usage: review_post.py frozen|glitch|r3 (got '{mode}')")
        return 2
    return 0 if d.print_figures(fn()) else 1


if __name__ == "__main__":
    sys.exit(main())
