"""doc/ber.png: the model's bit error rate against amplitude, one curve a corner, with the
ideal energy detector's (NF 5 dB, 1 ns window) for reference.

Run by `make ber` after `signoff sim signoff/autir.toml ber --corner ...`:
    python3 model/plot_ber.py RUNS_DIR doc/ber.png [RUN]
RUNS_DIR holds one folder a corner, each with the ber bench's ber_curve.txt (amp_mv,
ber_model, ber_ideal_energy_detector). The ideal energy detector's curve is drawn from its
closed form (model/ber.py) from 0.3 mV, where it reaches 1e-3 below the sweep's 1 mV. The
figure is generated: its title names the bench and the run (RUN, by default "signoff sim,
DATE" with today's date). Exits non-zero
when a corner's curve is missing.
"""
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ber  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
FLOOR = 1e-12   # the plot's lowest BER


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    runs, png = Path(argv[0]), Path(argv[1])
    run = argv[2] if len(argv) == 3 else f"signoff sim, {datetime.date.today().isoformat()}"
    fig, ax = plt.subplots(figsize=(6.6, 3.6), dpi=100)
    for corner in CORNERS:
        path = runs / corner / "ber_curve.txt"
        if not path.exists():
            print(f"plot_ber: no {path}", file=sys.stderr)
            return 1
        d = np.loadtxt(path, ndmin=2)
        if d.shape[1] != 3 or not np.all(np.isfinite(d)):
            print(f"plot_ber: malformed {path}", file=sys.stderr)
            return 1
        ax.loglog(d[:, 0], np.maximum(d[:, 1], FLOOR), label=f"model, {corner}")
    amps = np.geomspace(0.3, 20.0, 120)
    ideal = np.array([ber.ideal_energy_detector_ber(a * 1e-3) for a in amps])
    ax.loglog(amps, np.maximum(ideal, FLOOR), "k--", lw=1, label="ideal energy\ndetector, NF 5 dB,\n1 ns window")
    ax.axhline(1e-3, color="grey", lw=0.5)
    ax.set_xlim(0.3, 20)
    ax.set_ylim(FLOOR, 1)
    ax.set_xlabel("pulse amplitude, available peak (mV)")
    ax.set_ylabel("bit error rate")
    ax.set_title(f"AUTIR model BER (bench ber, {run})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.set_xticks([0.3, 0.5, 1, 2, 5, 10, 20])
    ax.set_xticklabels(["0.3", "0.5", "1", "2", "5", "10", "20"])
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
