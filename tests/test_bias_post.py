"""Tests of measure/bias_post.py (the bias block bench's settling times) on synthetic
waveforms."""
import numpy as np
import pytest

from test_rf import run_post, write_wrdata

NAMES = ["v(en)", "v(nb_lna)", "v(xlna.xcore.g)", "v(nb_sq)", "idd_lna", "idd_bias"]


def waveforms(t, t_en=20e-9, tau=5e-9):
    """EN rising at t_en; every other waveform an exponential settling with tau from it."""
    en = np.where(t >= t_en, 1.2, 0.0)
    x = np.where(t >= t_en, 1 - np.exp(-(t - t_en) / tau), 0.0)
    return {"v(en)": en, "v(nb_lna)": 0.6 * x, "v(xlna.xcore.g)": 0.6 * x, "v(nb_sq)": 0.8 * x,
            "idd_lna": 5e-3 * x, "idd_bias": 300e-6 * x}


def write(folder, t, v):
    write_wrdata(folder / "bias_wake.txt", "time", t, [(n, v[n]) for n in NAMES])


def test_settling_of_an_exponential(tmp_path):
    t = np.arange(0, 300e-9, 0.01e-9)
    write(tmp_path, t, waveforms(t))
    rc, fig = run_post("bias_post.py", tmp_path)
    assert rc == 0
    # 1 % of an exponential: tau ln(100); the EN edge is a step between two samples
    assert fig["t_nb_lna_ns"] == pytest.approx(5 * np.log(100), abs=0.05)
    assert fig["t_nb_sq_ns"] == pytest.approx(5 * np.log(100), abs=0.05)
    assert fig["t_idd_lna_ns"] == pytest.approx(5 * np.log(100), abs=0.05)
    # the gate's band is 1 mV of 0.6 V
    assert fig["t_gate_ns"] == pytest.approx(5 * np.log(600), abs=0.05)
    assert fig["idd_lna_ma"] == pytest.approx(5.0, rel=1e-6)
    assert fig["idd_bias_ua"] == pytest.approx(300.0, rel=1e-6)


def test_fails_without_one_en_rise_or_a_final_value(tmp_path):
    assert run_post("bias_post.py", tmp_path) == (1, {})
    t = np.arange(0, 300e-9, 0.01e-9)
    v = waveforms(t)
    v["v(en)"] = np.zeros_like(t)
    write(tmp_path, t, v)
    assert run_post("bias_post.py", tmp_path) == (1, {})
    v = waveforms(t, t_en=290e-9)
    write(tmp_path, t, v)
    assert run_post("bias_post.py", tmp_path) == (1, {})
    v = waveforms(t)
    v["v(nb_lna)"][-1] = np.nan
    write(tmp_path, t, v)
    assert run_post("bias_post.py", tmp_path) == (1, {})
