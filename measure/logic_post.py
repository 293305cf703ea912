"""Post script of the logic_power bench: reads logic_wave.txt from the run folder and prints
figures (benches/logic_power.sp says what each one is).

Run by signoff after each logic_power run (cwd: the project's root, run folder in
$SIGNOFF_DIR). Figures: logic_power_mw, logic_power_cal_mw, t_valid_ns, trim_code,
t_clk_out_ns, dout_errors. Exits non-zero when the waveform file is missing or malformed,
or a figure can't be measured.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402
from measure.rx_post import expected_bits  # noqa: E402

OUTPUTS = ["valid", "dout", "cal", "t5", "t4", "t3", "t2", "t1", "t0"]
NAMES = ["clk", "en", "valid", "dout", "cal", "t5", "t4", "t3", "t2", "t1", "t0", "idd", "vdd"]
FIRST = 32          # first data cycle, as in rx
PERIOD = 10e-9


def clk_to_out(t, w, vdd, first_edge=12, last_edge=64):
    """The largest delay from CLK's rising edge (50 %) to an output's 50 % crossing, over
    every output that changes in the 4 ns after the edges first_edge .. last_edge."""
    worst = 0.0
    found = 0
    for k in range(first_edge, last_edge + 1):
        tc = d.crossing(t, w["clk"][1], vdd / 2, rising=True, after=k * PERIOD - 1e-9)
        if not np.isfinite(tc) or tc > k * PERIOD + 1e-9:
            raise ValueError(f"no CLK edge near {k * PERIOD * 1e9:.0f} ns")
        for name in OUTPUTS:
            v = w[name][1]
            v0, v1 = d.sample(t, v, [tc, tc + 4e-9])
            if abs(v1 - v0) > vdd / 2:
                tx = d.crossing(t, v, vdd / 2, rising=v1 > v0, after=tc)
                if not np.isfinite(tx):
                    raise ValueError(f"{name} changes after {tc * 1e9:.2f} ns without crossing")
                worst = max(worst, tx - tc)
                found += 1
    if found == 0:
        raise ValueError("no output changed after any CLK edge")
    return worst


def figures(w):
    t = w["clk"][0]
    vdd = float(np.median(w["vdd"][1]))
    bits = expected_bits("rx")
    got = d.decisions(t, w["dout"][1], w["valid"][1], vdd, FIRST, len(bits))
    t_en = d.crossing(t, w["en"][1], vdd / 2)
    t_valid = d.crossing(t, w["valid"][1], vdd / 2, after=t_en)
    code = d.trim_code([d.sample(t, w[n][1], 300e-9) for n in ["t5", "t4", "t3", "t2", "t1", "t0"]], vdd)
    return {
        "logic_power_mw": -d.average(t, w["idd"][1], FIRST * PERIOD, (FIRST + 32) * PERIOD) * vdd * 1e3,
        "logic_power_cal_mw": -d.average(t, w["idd"][1], 10e-9, 250e-9) * vdd * 1e3,
        "t_valid_ns": (t_valid - t_en) * 1e9,
        "trim_code": code,
        "t_clk_out_ns": clk_to_out(t, w, vdd) * 1e9,
        "dout_errors": d.count_errors(bits, got),
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = d.read_wrdata(run / "logic_wave.txt", NAMES)
    return 0 if d.print_figures(figures(w)) else 1


if __name__ == "__main__":
    sys.exit(main())
