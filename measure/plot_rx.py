"""Plots an rx run: RFIN, sq_in, vip - vin and DOUT against time (make typ).

Usage: python3 measure/plot_rx.py RUN_FOLDER/rx_wave.txt OUT.png [TITLE]
The title names the run the waveforms came from (by default, the run folder).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.rx_post import NAMES  # noqa: E402
from measure import decisions as d  # noqa: E402


def main(wave, out, title=None):
    w = d.read_wrdata(wave, NAMES)
    fig, ax = plt.subplots(4, 1, figsize=(8, 6.4), sharex=True)
    for a, (name, label, scale) in zip(ax, [("rfin", "RFIN (mV)", 1e3), ("sq_in", "sq_in (mV)", 1e3),
                                           ("vd", "vip - vin (mV)", 1e3), ("dout", "DOUT (V)", 1)]):
        t, v = w[name]
        if name == "sq_in":
            v = v - v[t > 300e-9].mean()
        a.plot(t * 1e9, v * scale, lw=0.6)
        a.set_ylabel(label, fontsize=8)
        a.grid(alpha=0.3)
    t, v = w["valid"]
    ax[3].plot(t * 1e9, v, lw=0.6, ls="--", label="VALID")
    ax[3].legend(fontsize=7, loc="upper left")
    ax[3].set_xlabel("time (ns)")
    ax[0].set_xlim(300, 660)
    fig.suptitle(title or f"rx bench at typical: {Path(wave).parent}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
