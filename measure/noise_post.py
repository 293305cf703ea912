"""Post script of the noise bench: reads noise_4g.txt from the run folder, prints figures.

Run by signoff after each noise run (cwd: the project's root, run folder in $SIGNOFF_DIR,
default '.'). noise_4g.txt holds .noise's equivalent input noise at 4 GHz (V/sqrt(Hz),
referred to the source VS in series with RS), RS's temperature (K) and its resistance,
from benches/noise.sp; noise_4g_rf.txt the same from the bench's second .noise, on the
kit's RF MOS model. Figures: nf_db and nf_rf_db, through measure/rf.py with the source at
T0 = 290 K, and t_rs_k, the source resistor's temperature in the first run, as a check.
Exits non-zero when a file is missing or malformed, or RS was not held at 290 K.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decisions as d, rf  # noqa: E402

NAMES = ["inoise_spectrum", "t_rs_k", "rs_ohm"]
F_SPOT = 4.0e9      # the specification's frequency
TOL_HZ = 1.0
TOL_K = 0.01        # RS held at T0 by dtemp: anything else is a broken bench


def figures(freq, v):
    """nf_db and t_rs_k from the .noise point (dict of arrays keyed by NAMES)."""
    if len(freq) != 1 or abs(freq[0] - F_SPOT) > TOL_HZ:
        raise ValueError(f"expected one point at {F_SPOT:g} Hz, got {list(freq)}")
    t_rs = float(v["t_rs_k"][0])
    if abs(t_rs - rf.T0) > TOL_K:
        raise ValueError(f"the source resistor is at {t_rs:g} K, not {rf.T0:g} K")
    rs = float(v["rs_ohm"][0])
    inoise = float(v["inoise_spectrum"][0])
    return {"nf_db": float(rf.nf_db(inoise**2, rs, t_source=t_rs)), "t_rs_k": t_rs}


FILES = {"": "noise_4g.txt", "_rf": "noise_4g_rf.txt"}   # figure suffix: file


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    out = {}
    try:
        for suffix, name in FILES.items():
            freq, v = rf.read_wrdata(run / name, NAMES, is_complex=False)
            one = figures(freq, v)
            out[f"nf{suffix}_db"] = one["nf_db"]
            if not suffix:
                out["t_rs_k"] = one["t_rs_k"]
    except (OSError, ValueError) as e:
        print(f"noise_post: {e}", file=sys.stderr)
        return 1
    return 0 if d.print_figures(out) else 1


if __name__ == "__main__":
    sys.exit(main())
