"""Post script of the lna bench (and of the lna_core bench): prints the LNA's figures.

Run by signoff after each run (cwd: the project's root, run folder in $SIGNOFF_DIR, default
'.'). lna_ac.txt holds V(vs) (the source's open-circuit voltage), V(rfin) (the source's
port) and V(sq_in) over the 1 to 8 GHz sweep. Figures, through measure/rf.py:
gain_min_db, s11_max_db, gain_max_db (over 3.1 to 5.0 GHz; gain from the source's
available voltage), gain_4g_db, s11_4g_db, gd_4g_ps (group delay from the source to sq_in at
4 GHz), and pulse_gain_db: the gain of the monocycle's energy, |gain|^2 weighted by the
pulse's spectrum |P(f)|^2 over the whole sweep (Q10 follows it; architecture, the signal).

With --package (benches/lna.sp: the LNA on its package) the macro's VSS is not board ground:
lna_vss.txt holds V(vss) over the same sweep and the output is V(sq_in) - V(vss), what the
squarer sees. Then also, and each file is required:
- lna_sp_a.txt, lna_sp_b.txt: the two excitations of the two-port from RFIN's board side
  (port 1) to sq_in against the macro's VSS (port 2), each port's voltage and the current
  into it, over a log sweep from 0.1 to 20 GHz of at least 50 points a decade. The Z matrix
  from both, S at 50 ohm, and the stability factor mu: mu_min (lowest over the sweep) and
  mu_min_ghz (where).
- lna_zsup.txt, lna_zlna.txt: a probe current and the voltage it makes between the macro's
  VDD and VSS, and between the LNA's own VDD and VSS: zsup_peak_ohm, zsup_peak_mhz,
  zlna_peak_ohm, zlna_peak_mhz (the supply impedance's peak, package included).
Without --package (benches/lna_core.sp: an ideal supply, VSS at node 0) only lna_ac.txt is
read. Exits non-zero when a file is missing or malformed or does not cover its sweep.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d, rf  # noqa: E402

NAMES = ["v(vs)", "v(rfin)", "v(sq_in)"]
VSS_NAMES = ["v(vss)"]
SP_NAMES = ["v(rfin)", "i(vp1)", "v(sq_in,vss)", "i(vp2)"]
Z_FILES = {"zsup": ("lna_zsup.txt", ["v(vdd,vss)", "i(vzs)"]),
           "zlna": ("lna_zlna.txt", ["v(vdd_lna,vss)", "i(vzl)"])}
F_LO, F_HI = 3.1e9, 5.0e9   # the band
F_MID = 4.0e9               # spot figures
TAU = 56e-12                # the monocycle's tau (specification)
STEP = 10e6                 # the sweep's step: no coarser grid is accepted
TOL = 1.0                   # Hz, to find a frequency point
MU_LO, MU_HI = 0.1e9, 20e9  # the stability factor's range (architecture, Supply and package)
MU_PER_DECADE = 50          # at least this many points a decade, to see narrow resonances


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


def check_log_grid(freq, f_lo=MU_LO, f_hi=MU_HI, per_decade=MU_PER_DECADE):
    """The sweep rises from f_lo or below to f_hi or above, no two points further apart
    than a 1/per_decade decade; raises ValueError otherwise."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("the stability sweep's frequencies do not rise")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"the stability sweep covers {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not {f_lo:g} to {f_hi:g} Hz")
    if np.max(np.log10(freq[1:] / freq[:-1])) > 1.0 / per_decade * (1 + 1e-6):
        raise ValueError(f"the stability sweep has fewer than {per_decade} points a decade")


def figures(freq, v, v_vss=None):
    """The gain and match figures from the swept phasors (dict of arrays keyed by NAMES);
    v_vss: V(vss) on the same sweep where the output's ground is not node 0."""
    i4 = check_grid(freq)
    v_oc, v_rfin, v_sq = v["v(vs)"], v["v(rfin)"], v["v(sq_in)"]
    if v_vss is not None:
        v_sq = v_sq - v_vss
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


def stability(freq_a, a, freq_b, b):
    """mu_min and mu_min_ghz from the two excitations (dicts of arrays keyed by SP_NAMES)."""
    check_log_grid(freq_a)
    if len(freq_a) != len(freq_b) or np.any(np.abs(freq_a - freq_b) > TOL):
        raise ValueError("the two stability sweeps are not on the same frequencies")
    cols = lambda name: np.stack([a[name], b[name]], axis=1)  # noqa: E731
    z = rf.two_port_z(cols("v(rfin)"), cols("i(vp1)"), cols("v(sq_in,vss)"), cols("i(vp2)"))
    mu = rf.stability_mu(rf.s_from_z(z))
    if not np.all(np.isfinite(mu)):
        raise ValueError("the stability factor is not finite at every frequency")
    k = int(np.argmin(mu))
    return {"mu_min": float(mu[k]), "mu_min_ghz": float(freq_a[k]) / 1e9}


def main(argv):
    package = "--package" in argv[1:]
    unknown = [x for x in argv[1:] if x != "--package"]
    if unknown:
        print(f"lna_post: unknown arguments {unknown}", file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq, v = rf.read_wrdata(run / "lna_ac.txt", NAMES, is_complex=True)
        v_vss = None
        if package:
            f_vss, vv = rf.read_wrdata(run / "lna_vss.txt", VSS_NAMES, is_complex=True)
            if len(f_vss) != len(freq) or np.any(np.abs(f_vss - freq) > TOL):
                raise ValueError("lna_vss.txt is not on lna_ac.txt's frequencies")
            v_vss = vv["v(vss)"]
        out = figures(freq, v, v_vss)
        if package:
            fa, a = rf.read_wrdata(run / "lna_sp_a.txt", SP_NAMES, is_complex=True)
            fb, b = rf.read_wrdata(run / "lna_sp_b.txt", SP_NAMES, is_complex=True)
            out.update(stability(fa, a, fb, b))
            for key, (name, names) in Z_FILES.items():
                fz, vz = rf.read_wrdata(run / name, names, is_complex=True)
                peak, f_peak = rf.impedance_peak(fz, vz[names[0]], vz[names[1]])
                out[f"{key}_peak_ohm"] = peak
                out[f"{key}_peak_mhz"] = f_peak / 1e6
    except (OSError, ValueError, np.linalg.LinAlgError) as e:
        print(f"lna_post: {e}", file=sys.stderr)
        return 1
    return 0 if d.print_figures(out) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
