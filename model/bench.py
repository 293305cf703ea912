"""The sign-off command benches `model` and `ber` (signoff/autir.toml).

    python3 -m model.bench model   block runs, the model's window for a 10 mV pulse, the
                                   transistor window, error_pct and the block figures
    python3 -m model.bench ber     block runs, the model's BER from 1 to 20 mV (analytic),
                                   the seeded Monte Carlo at two points, amp_1e3_mv, ber_10mv;
                                   the curve to ber_curve.txt in the run folder (make ber
                                   plots the corners' curves into doc/ber.png)

Both run under signoff, once a corner, from the project's root, in $SIGNOFF_DIR. Every
block figure comes from this run's own simulations (benches/model/*.sp through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST): nothing is read from another bench or kept between
runs. The model predicts from the block figures alone; the transistor window (`model` only)
is simulated after the prediction and used for nothing but error_pct.
Prints "name = value" figures; exits non-zero when a simulation fails or a figure can't be
read or computed.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from gen_rx_stimulus import OFFSET  # noqa: E402  the pulse's centre after the CLK rise
from measure.stimulus import pwl_card, pwl_points  # noqa: E402
from model import autir_model as m  # noqa: E402
from model import blocks as b  # noqa: E402
from model import ber as ber_mod  # noqa: E402

FC = 1e-15
AMP_10MV = 0.010
# the sweep (V): 1 to 20 mV in 0.25 mV steps
SWEEP = np.arange(1.0, 20.0 + 1e-9, 0.25) * 1e-3
# Monte Carlo: fixed seeds and counts ('1' windows, as many empty ones) at the two
# amplitudes where the analytic BER is 1e-2 and 1e-3 (rounded to 0.01 mV)
MC_POINTS = ((1e-2, 20251, 20000), (1e-3, 20252, 100000))
# the squarer tones (benches/model/squarer.sp): 4 GHz amplitude series, then 100 mV at
# other frequencies, the last 100 mV at 4 GHz the reference
F_REF = 4e9


def squarer_figures(tones):
    """k (polynomial), f_tone, conv_rel, offset (A) from the tone rows (k, f, a, i_avg, i_base)."""
    f, a, i_avg, i_base = tones[:, 1], tones[:, 2], tones[:, 3], tones[:, 4]
    i_sig = i_avg - i_base
    at4 = np.abs(f - F_REF) < 1.0
    if np.sum(at4) < 5:
        raise b.BlockRunError("squarer: fewer than five tones at 4 GHz")
    k = m.fit_squarer(a[at4], i_sig[at4])
    ref = at4 & (np.abs(a - 0.1) < 1e-6)
    if np.sum(ref) != 1:
        raise b.BlockRunError("squarer: no single 100 mV tone at 4 GHz")
    at100 = np.abs(a - 0.1) < 1e-6
    f_tone = f[at100]
    conv_rel = i_sig[at100] / i_sig[ref][0]
    fit_err = np.max(np.abs(m.squarer_tone_mean(a[at4], k) / i_sig[at4] - 1.0))
    return k, f_tone, conv_rel, float(np.mean(i_base)), float(fit_err)


def lna_compression_figures(rows):
    """(a_3, a_5), and the compression at 180 mV, from the LNA tone rows (k, f, a, y): at
    each frequency the smallest burst gives the linear gain, the others the ratio."""
    x_all, r_all = [], []
    for f in np.unique(rows[:, 1]):
        s = rows[rows[:, 1] == f]
        s = s[np.argsort(s[:, 2])]
        gain = s[0, 3] / s[0, 2]
        x_all += list(gain * s[1:, 2])
        r_all += list(s[1:, 3] / (gain * s[1:, 2]))
    if len(x_all) < 3:
        raise b.BlockRunError("lna_tones: fewer than three large bursts")
    a = m.fit_lna_compression(x_all, r_all)
    fit_err = np.max(np.abs(1 + 0.75 * a[0] * np.square(x_all) + 0.625 * a[1] * np.power(x_all, 4) - r_all))
    return a, float(fit_err)


def model_blocks(run_dir, out):
    """Runs the block simulations and returns the model's Blocks; puts block figures in out."""
    iw = b.int_weight(run_dir)
    lna = b.lna(run_dir)
    a_lna, lna_fit_err = lna_compression_figures(b.lna_tones(run_dir))
    tones = b.squarer(run_dir, iw["iop_dc_v"], iw["ion_dc_v"])
    bb = b.bbnoise(run_dir)
    k, f_tone, conv_rel, offset, fit_err = squarer_figures(tones)
    c_int = iw["c_int_ff"] * FC
    blocks = m.Blocks(
        freq=lna["freq"], h=lna["h"], onoise=lna["onoise"], a_lna=a_lna, k=k, f_tone=f_tone, conv_rel=conv_rel,
        t_w=iw["t_w"], w=iw["w_end"], droop=iw["droop"], lsb=iw["lsb_fc"] * FC,
        zero=iw["zero_fc"] * FC, q_th=iw["qth_fc"] * FC, sigma_dev=bb["sigma_n_fc"] * FC,
        cmp_offset=bb["cmp_os_uv"] * 1e-6 * c_int)
    band = (lna["freq"] >= 3.1e9) & (lna["freq"] <= 5.0e9)
    i4 = int(np.argmin(np.abs(lna["freq"] - F_REF)))
    gain = m.gain_available_db(lna["h"])
    nf = 10 * np.log10(m.noise_factor(lna["inoise"]))
    fg = m.freq_grid()
    g = m.squarer_input_response(f_tone, conv_rel, fg)
    psd = m.noise_psd_on_grid(blocks, fg, g)
    out.update({
        "lna_gain_min_db": float(gain[band].min()), "lna_gain_4g_db": float(gain[i4]),
        "lna_nf_4g_db": float(nf[i4]), "lna_noise_rms_mv": float(np.sqrt(np.sum(psd) * (fg[1] - fg[0]))) * 1e3,
        "idd_lna_ma": lna["idd_lna_ma"],
        "lna_a3_v2": a_lna[0], "lna_a5_v4": a_lna[1], "lna_comp_fit_err": lna_fit_err,
        "lna_comp_180mv_pct": 100 * (1 - (1 + 0.75 * a_lna[0] * 0.18 ** 2 + 0.625 * a_lna[1] * 0.18 ** 4)),
        "sq_k2_ma_v2": k[0] * 1e3, "sq_k4_ma_v4": k[1] * 1e3, "sq_k6_ma_v6": k[2] * 1e3,
        "sq_fit_err_pct": fit_err * 100, "sq_offset_na": offset * 1e9,
        **{f"sq_conv_{f / 1e9:.1f}ghz".replace(".", "g", 1): c for f, c in zip(f_tone, conv_rel)},
        "int_t_on_ns": iw["t_on_s"] * 1e9, "int_t_off_ns": iw["t_off_s"] * 1e9,
        "int_w_max": float(np.max(iw["w_end"])), "int_droop": iw["droop"],
        "c_int_ff": iw["c_int_ff"], "lsb_fc": iw["lsb_fc"], "zero_fc": iw["zero_fc"],
        "qth_fc": iw["qth_fc"], "sigma_dev_fc": bb["sigma_n_fc"], "cmp_os_uv": bb["cmp_os_uv"],
    })
    return blocks


def print_figures(out):
    for name, value in out.items():
        if not np.isfinite(value):
            raise b.BlockRunError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


def bench_model(run_dir):
    out = {}
    blocks = model_blocks(run_dir, out)
    # the model's prediction, from the block figures alone
    c = m.chain(blocks, AMP_10MV, OFFSET)
    q_model = c["q_end"]
    out["vsq_lin_peak_mv"] = float(np.max(np.abs(c["v_lin"]))) * 1e3
    out["vsq_peak_mv"] = float(np.max(np.abs(c["v_sq"]))) * 1e3
    out["q_model_fc"] = q_model / FC
    out["q_model_latch_fc"] = m.latch_charge(q_model, blocks.droop) / FC
    # the transistor window, the same pulse
    pulse = pwl_card("Vrf", "rf_open", "0", pwl_points([4 * 10e-9 + OFFSET], [2 * AMP_10MV]))
    inc = f"* one {AMP_10MV * 1e3:g} mV pulse centred {OFFSET * 1e9:.2f} ns after cycle 4's CLK rise (model/bench.py)\n" + pulse
    win = b.window(run_dir, inc)
    q_tr = win["q_end_fc"] * FC
    if q_tr <= 0:
        raise b.BlockRunError(f"window: the pulse's charge is {win['q_end_fc']:g} fC")
    out["q_transistor_fc"] = win["q_end_fc"]
    out["q_transistor_latch_fc"] = win["q_latch_fc"]
    out["window_c_int_ff"] = win["c_int_ff"]
    out["error_pct"] = 100.0 * abs(q_model - q_tr) / q_tr
    print_figures(out)
    np.savetxt(Path(run_dir) / "model_window.txt",
               np.column_stack([c["t"], c["v_oc"], c["v_sq"], c["i_d"], c["w"]]),
               header="t_s v_oc_v v_sq_v i_d_a weight", fmt="%.6e")


def bench_ber(run_dir):
    out = {}
    blocks = model_blocks(run_dir, out)
    d = ber_mod.Decision(blocks, OFFSET)
    curve = np.array([d.ber(a) for a in SWEEP])
    ideal = np.array([ber_mod.ideal_energy_detector_ber(a) for a in SWEEP])
    out["trim_code"] = d.code
    out["residual_fc"] = d.r / FC
    out["residual_lsb"] = d.r / blocks.lsb
    if abs(out["residual_lsb"]) > 0.5 + 1e-9:
        raise b.BlockRunError(f"the calibration's residual is {out['residual_lsb']:g} LSB")
    out["sigma0_fc"] = d.sigma0 / FC
    out["sigma_nn_fc"] = d.sigma_nn / FC
    out["sigma1_10mv_fc"] = d.sigma1(AMP_10MV) / FC
    out["q10_latch_fc"] = d.q_latch(AMP_10MV) / FC
    out["ber_10mv"] = d.ber(AMP_10MV)
    out["amp_1e3_mv"] = d.amplitude_at(1e-3) * 1e3
    out["ideal_amp_1e3_mv"] = ideal_amp_1e3() * 1e3
    for i, (target, seed, windows) in enumerate(MC_POINTS, start=1):
        amp = round(d.amplitude_at(target) * 1e5) / 1e5
        ber_mc, e0, e1 = d.monte_carlo(amp, windows, seed)
        p10, p01 = d.error_probabilities(amp)
        ber_an = 0.5 * (p10 + p01)
        # the MC estimate's standard deviation under the analytic rates (binomial counts of
        # `windows` empty and `windows` '1' windows)
        sd = np.sqrt(windows * (p10 * (1 - p10) + p01 * (1 - p01))) / (2 * windows)
        out[f"mc{i}_amp_mv"] = amp * 1e3
        out[f"mc{i}_ber_analytic"] = ber_an
        out[f"mc{i}_ber_mc"] = ber_mc
        out[f"mc{i}_errors"] = e0 + e1
        out[f"mc{i}_dev_sigma"] = (ber_mc - ber_an) / sd
    print_figures(out)
    np.savetxt(Path(run_dir) / "ber_curve.txt", np.column_stack([SWEEP * 1e3, curve, ideal]),
               header=f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: amp_mv ber_model ber_ideal_energy_detector",
               fmt="%.6e")


def ideal_amp_1e3():
    from scipy import optimize
    f = lambda a: np.log(ber_mod.ideal_energy_detector_ber(a)) - np.log(1e-3)  # noqa: E731
    return optimize.brentq(f, 0.2e-3, 2e-3, xtol=1e-8)


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "ber"):
        print("usage: python3 -m model.bench model|ber", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("model.bench: SIGNOFF_DIR is not set (the bench runs under signoff)", file=sys.stderr)
        return 2
    try:
        (bench_model if argv[0] == "model" else bench_ber)(run_dir)
    except (b.BlockRunError, ValueError, OSError) as e:
        print(f"model.bench {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
