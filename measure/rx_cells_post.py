"""Post script of the rx_cells bench: reads rx_cells_wave.txt from the run folder and prints
figures.

Run by signoff after each rx_cells run (cwd: the project's root, run folder in $SIGNOFF_DIR).
The bench is rx with the controller on transistors: wake-up, calibration, then the bits of
benches/rx_cells_stimulus.inc (1010 at 10 mV, then 1010 at 70 mV, from cycle 28 on).
Figures:
  errors            bit errors of the frame: the decision at VALID's rise (an empty window,
                    so '0'; design review H1) and the eight data bits
  errors_10mv       of them, the VALID-rise decision and the four bits at 10 mV
  errors_70mv       the four bits at 70 mV
  valid_rise_bit    the decision read at VALID's rise
  power_mw          the board supply's power into both VDD pads over the data part (cycles 28
                    to 35): the whole macro, its controller included, and the bond wires' loss
  supply_ripple_mv  VDD - VSS at the macro, peak to peak over the same cycles
  t_valid_ns        EN to VALID at 50 %
A missing decision (VALID low, DOUT between 10 % and 90 % of VDD) counts as an error.
Exits non-zero when the waveform file is missing or malformed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d  # noqa: E402
from measure.rx_post import expected_bits  # noqa: E402

NAMES = ["en", "valid", "dout", "vd", "idd", "vsup"]
FIRST = 28          # first data cycle (benches/gen_rx_stimulus.py, set rx_cells)
PERIOD = 10e-9


def figures(t, w, bits, v_board, first=FIRST):
    """The bench's figures from its waveforms (see the module's docstring)."""
    vdd = float(np.median(w["vsup"]))
    w0, expected, got = d.frame_decisions(t, w["dout"], w["valid"], vdd, first, bits)
    n = len(expected) - len(bits)      # 1 with a VALID-rise decision before the data
    half = len(bits) // 2
    t0, t1 = first * PERIOD, (first + len(bits)) * PERIOD
    data = (t >= t0) & (t <= t1)
    if not data.any():
        raise ValueError("the run does not reach the data part")
    t_en = d.crossing(t, w["en"], vdd / 2)
    t_valid = d.crossing(t, w["valid"], vdd / 2, after=t_en)
    return {
        "errors": d.count_errors(expected, got),
        "errors_10mv": d.count_errors(expected[:n + half], got[:n + half]),
        "errors_70mv": d.count_errors(expected[n + half:], got[n + half:]),
        "valid_rise_window": w0,
        "valid_rise_bit": got[0] if n else -1,
        "power_mw": -d.average(t, w["idd"], t0, t1) * v_board * 1e3,
        "supply_ripple_mv": float(np.ptp(w["vsup"][data])) * 1e3,
        "t_valid_ns": (t_valid - t_en) * 1e9,
    }, expected, got


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = d.read_wrdata(run / "rx_cells_wave.txt", NAMES)
    t = raw["en"][0]
    w = {n: v for n, (_, v) in raw.items()}
    bits = expected_bits("rx_cells")
    figs, expected, got = figures(t, w, bits, d.deck_figure(run / "run.log", "v_board"))
    print("bits read:     " + "".join("x" if g < 0 else str(g) for g in got))
    print("bits expected: " + "".join(map(str, expected)))
    return 0 if d.print_figures(figs) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as e:
        print(f"rx_cells_post: {e}", file=sys.stderr)
        sys.exit(1)
