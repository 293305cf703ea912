"""Post script of the lna bench: reads lna_ac.txt from the run folder and prints figures.

Run by signoff after each lna run (cwd: the project's root, run folder in $SIGNOFF_DIR,
default '.'). lna_ac.txt holds V(vs) (the source's open-circuit voltage), V(rfin) and
V(sq_in) over the AC sweep of benches/lna.sp (and of benches/lna_core.sp, which writes the
same file). Figures, through measure/rf.py:
gain_min_db, s11_max_db, gain_max_db (over 3.1 to 5.0 GHz; gain from the source's
available voltage), gain_4g_db, s11_4g_db, gd_4g_ps (group delay RFIN to sq_in at 4 GHz),
and pulse_gain_db: the gain of the monocycle's energy, |gain|^2 weighted by the pulse's
spectrum |P(f)|^2 over the whole sweep (Q10 follows it; architecture, the signal).
Exits non-zero when the file is missing or malformed or does not cover the band.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d, rf  # noqa: E402

NAMES = ["v(vs)", "v(rfin)", "v(sq_in)"]
F_LO, F_HI = 3.1e9, 5.0e9   # the band
F_MID = 4.0e9               # spot figures
TAU = 56e-12                # the monocycle's tau (specification)
STEP = 10e6                 # the sweep's step: no coarser grid is accepted
TOL = 1.0                   # Hz, to find a frequency point


def check_grid(freq):
    """The sweep rises, holds both band edges and 4 GHz as points, and steps by at most
    STEP inside the band; raises ValueError otherwise. Returns the index of 4 GHz."""
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies do not rise")
    for f in (F_LO, F_HI):
        if not np.any(np.abs(freq - f) <= TOL):
            raise ValueError(f"no point at {f:g} Hz")
    inside = freq[(freq >= F_LO) & (freq <= F_HI)]
    if np.max(np.diff(inside)) > STEP + TOL:
        raise ValueError(f"steps above {STEP:g} Hz inside the band")
    i = int(np.argmin(np.abs(freq - F_MID)))
    if abs(freq[i] - F_MID) > TOL or i == 0 or i == len(freq) - 1:
        raise ValueError(f"no interior point at {F_MID:g} Hz")
    return i


def figures(freq, v):
    """The bench's figures from the swept phasors (dict of arrays keyed by NAMES)."""
    i4 = check_grid(freq)
    v_oc, v_rfin, v_sq = v["v(vs)"], v["v(rfin)"], v["v(sq_in)"]
    gain = rf.gain_db(v_sq, v_oc)
    s11 = rf.s11_db(v_rfin, v_oc)
    gd = rf.group_delay(freq, v_sq / v_oc)
    # P(t) = (t/tau) exp(-(t/tau)^2) has |P(f)| proportional to f exp(-(pi f tau)^2)
    weight = (freq * np.exp(-(np.pi * freq * TAU) ** 2)) ** 2
    pulse_gain = 10.0 * np.log10(np.sum(10.0 ** (gain / 10.0) * weight) / np.sum(weight))
    return {
        "gain_min_db": rf.band_worst(freq, gain, F_LO, F_HI, "min"),
        "s11_max_db": rf.band_worst(freq, s11, F_LO, F_HI, "max"),
        "gain_max_db": rf.band_worst(freq, gain, F_LO, F_HI, "max"),
        "gain_4g_db": gain[i4],
        "s11_4g_db": s11[i4],
        "gd_4g_ps": gd[i4] * 1e12,
        "pulse_gain_db": pulse_gain,
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq, v = rf.read_wrdata(run / "lna_ac.txt", NAMES, is_complex=True)
        out = figures(freq, v)
    except (OSError, ValueError) as e:
        print(f"lna_post: {e}", file=sys.stderr)
        return 1
    return 0 if d.print_figures(out) else 1


if __name__ == "__main__":
    sys.exit(main())
