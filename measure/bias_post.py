"""Post script of the bias block bench: reads bias_wake.txt from the run folder and prints
the settling times after EN rises.

Run by signoff after each bias_block run (cwd: the project's root, run folder in
$SIGNOFF_DIR, default '.'). bias_wake.txt holds, against time, V(EN), V(nb_lna), the LNA's
input gate, V(nb_sq), the LNA's supply current and the bias block's supply current, from
benches/blocks/bias.sp. Final values are the means of the last FINAL_S of the run. A
settling time is from EN's rising 50 % crossing to the last time the waveform lies outside
its band around the final value. Figures: t_nb_lna_ns, t_gate_ns, t_idd_lna_ns,
t_nb_sq_ns, idd_lna_ma, idd_bias_ua.
Exits non-zero when the file is missing or malformed, EN does not rise once, or the run is
too short to hold a final value after the edge.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d, rf  # noqa: E402

NAMES = ["v(en)", "v(nb_lna)", "v(xlna.xcore.g)", "v(nb_sq)", "idd_lna", "idd_bias"]
FINAL_S = 20e-9      # the last 20 ns of the run give the final values
REL = 0.01           # 1 % bands
GATE_V = 1e-3        # the gate's band, 1 mV


def en_edge(t, en):
    """Time of EN's one rising 50 % crossing; ValueError unless there is exactly one."""
    half = 0.5 * (en.min() + en.max())
    up = np.where((en[:-1] < half) & (en[1:] >= half))[0]
    down = np.where((en[:-1] >= half) & (en[1:] < half))[0]
    if len(up) != 1 or len(down) != 0:
        raise ValueError(f"EN rises {len(up)} times and falls {len(down)} times, expected one rise")
    i = up[0]
    return t[i] + (half - en[i]) * (t[i + 1] - t[i]) / (en[i + 1] - en[i])


def settling(t, y, t0, band):
    """Time from t0 until y stays within +-band of its final value (mean of the last
    FINAL_S); 0 when it never leaves the band after t0."""
    final = np.mean(y[t >= t[-1] - FINAL_S])
    after = t > t0
    out = np.where(after & (np.abs(y - final) > band))[0]
    return (t[out[-1]] - t0) if len(out) else 0.0, final


def figures(t, v):
    t0 = en_edge(t, v["v(en)"])
    if t[-1] - FINAL_S <= t0:
        raise ValueError("the run ends before a final value can be taken after EN")
    out = {}
    for name, key, band in (("t_nb_lna_ns", "v(nb_lna)", None), ("t_gate_ns", "v(xlna.xcore.g)", GATE_V),
                            ("t_idd_lna_ns", "idd_lna", None), ("t_nb_sq_ns", "v(nb_sq)", None)):
        y = v[key]
        final = np.mean(y[t >= t[-1] - FINAL_S])
        ts, _ = settling(t, y, t0, band if band is not None else REL * abs(final))
        out[name] = ts * 1e9
    out["idd_lna_ma"] = np.mean(v["idd_lna"][t >= t[-1] - FINAL_S]) * 1e3
    out["idd_bias_ua"] = np.mean(v["idd_bias"][t >= t[-1] - FINAL_S]) * 1e6
    return out


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        t, v = rf.read_wrdata(run / "bias_wake.txt", NAMES, is_complex=False)
        out = figures(t, v)
    except (OSError, ValueError) as e:
        print(f"bias_post: {e}", file=sys.stderr)
        return 1
    return 0 if d.print_figures(out) else 1


if __name__ == "__main__":
    sys.exit(main())
