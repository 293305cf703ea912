"""Post script of the wake bench: reads wake_wave.txt from the run folder, prints figures.

Run by signoff after each wake run (cwd: the project's root, run folder in $SIGNOFF_DIR).
Figures (see benches/wake.sp): t_valid_ns, trim_code, residual_fc, sigma_q_fc, charges on
the corner's own integration capacitor, which the deck prints as c_int_ff. The
review decks (benches/review/) use the same measurements through
measure/review_post.py. Exits non-zero when the waveform file is missing or malformed,
or when a figure can't be measured.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402

NAMES = ["en", "valid", "vdd", "vd", "t5", "t4", "t3", "t2", "t1", "t0", "cal"]
BITS = ["t5", "t4", "t3", "t2", "t1", "t0"]
PERIOD = 10e-9
LATCH = 4.9e-9      # vip - vin sampled just before the comparator latches (CLK fall at 5 ns)
CODE_AT = 2.0e-9    # trim bits read inside the window (GATE 1.5 to 2.5 ns)
N_AFTER = 12        # empty windows after VALID
GATE_AT = 1.5e-9    # GATE rise in the cycle


def cycle_code(t, w, vdd, k):
    """Trim code acting on the window of cycle k (bits read during its GATE)."""
    return d.trim_code([d.sample(t, w[n][1], k * PERIOD + CODE_AT) for n in BITS], vdd)


def cycle_q_fc(t, vd, k, c_int):
    """vip - vin at the latch of cycle k, as charge (fC) on the integration capacitor c_int (F)."""
    return float(d.sample(t, vd, k * PERIOD + LATCH)) * c_int * 1e15


def wake_figures(t, w, c_int, n_after=N_AFTER, en_edge=1):
    """Figures of one calibration: EN rise number en_edge (1 = first) to VALID, then the
    n_after empty windows after VALID; charges on the integration capacitor c_int (F)."""
    vdd = float(np.median(w["vdd"][1]))
    t_en = 0.0
    for _ in range(en_edge):
        t_en = d.crossing(t, w["en"][1], vdd / 2, after=t_en + 1e-12)
    t_valid = d.crossing(t, w["valid"][1], vdd / 2, after=t_en)
    if not np.isfinite(t_valid):
        raise ValueError("VALID did not rise after EN")
    k0 = int(np.ceil((t_valid - GATE_AT) / PERIOD))   # first window opening after VALID
    ks = list(range(k0, k0 + n_after))
    if (ks[-1] * PERIOD + LATCH) > t[-1]:
        raise ValueError("the run ends before the last empty window after VALID")
    q = np.array([cycle_q_fc(t, w["vd"][1], k, c_int) for k in ks])
    codes = {cycle_code(t, w, vdd, k) for k in ks}
    if len(codes) != 1:
        raise ValueError(f"the trim code moved after VALID: {sorted(codes)}")
    return {
        "t_valid_ns": (t_valid - t_en) * 1e9,
        "trim_code": codes.pop(),
        "residual_fc": float(q.mean()),
        "sigma_q_fc": float(q.std(ddof=1)),
    }, t_en, t_valid


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t_w = d.read_wrdata(run / "wake_wave.txt", NAMES)
    t = t_w["en"][0]
    c_int = d.deck_figure(run / "run.log", "c_int_ff") * 1e-15
    figures, _, _ = wake_figures(t, t_w, c_int)
    return 0 if d.print_figures(figures) else 1


if __name__ == "__main__":
    sys.exit(main())
