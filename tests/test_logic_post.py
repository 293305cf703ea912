"""Tests of measure/logic_post.py (the logic_power bench's post) on synthetic waveforms."""
import numpy as np
import pytest

from measure import logic_post as lp
from measure.rx_post import expected_bits

VDD = 1.2
P = 10e-9
T = np.arange(0.0, 650e-9, 10e-12)


def step(t_at, v0=0.0, v1=VDD, edge=50e-12):
    return np.interp(T, [0.0, t_at, t_at + edge, 1.0], [v0, v0, v1, v1])


def clock():
    phase = np.mod(T, P)
    return np.where(phase < P / 2, VDD, 0.0)


def waves(out_delay=0.6e-9, dout_bits=None, idd=-100e-6):
    """A controller that calibrates to code 32 and then echoes rx's bits on DOUT, each output
    out_delay after its CLK edge."""
    bits = expected_bits("rx") if dout_bits is None else dout_bits
    w = {"clk": clock(), "en": step(7e-9), "valid": step(27 * P + out_delay),
         "cal": VDD - step(25 * P + out_delay)}
    # trim: 32 from the start, one trial at 48 (edge 12 to 13) so that t4 moves
    w["t5"] = np.full_like(T, VDD)
    w["t4"] = step(12 * P + out_delay) - step(13 * P + out_delay)
    for n in ["t3", "t2", "t1", "t0"]:
        w[n] = np.zeros_like(T)
    dout = np.zeros_like(T)
    for k, b in enumerate(bits):
        te = (33 + k) * P + out_delay
        dout = np.where(T >= te, b * VDD, dout)
    w["dout"] = dout
    w["idd"] = np.full_like(T, idd)
    w["vdd"] = np.full_like(T, VDD)
    return {n: (T, v) for n, v in w.items()}


def test_figures_of_a_right_controller():
    f = lp.figures(waves())
    assert f["dout_errors"] == 0
    assert f["trim_code"] == 32
    assert f["t_clk_out_ns"] == pytest.approx(0.6 + 0.025, abs=0.01)
    assert f["logic_power_mw"] == pytest.approx(0.12, rel=1e-3)
    assert f["t_valid_ns"] == pytest.approx(270.6 - 7.025, abs=0.05)


def test_wrong_dout_bit_is_counted():
    bits = list(expected_bits("rx"))
    bits[5] = 1 - bits[5]
    assert lp.figures(waves(dout_bits=bits))["dout_errors"] == 1


def test_slow_output_is_seen():
    assert lp.figures(waves(out_delay=0.9e-9))["t_clk_out_ns"] == pytest.approx(0.9 + 0.025, abs=0.01)


def test_no_clock_edge_fails():
    w = waves()
    w["clk"] = (T, np.zeros_like(T))
    with pytest.raises(ValueError):
        lp.figures(w)
