"""Known-answer tests of the rx_cells bench's figures (measure/rx_cells_post.py): the bit
count at both amplitudes with the decision at VALID's rise, the power over the data part
(a known current at a known supply, with a different current outside it) and the ripple."""
import numpy as np
import pytest

from measure import rx_cells_post as rcp
from measure.rx_post import expected_bits

VDD = 1.2
P = 10e-9
T = np.arange(0.0, 370e-9, 10e-12)
DELAY = 0.7e-9
BITS = expected_bits("rx_cells")


def step(t_at, edge=50e-12):
    return np.interp(T, [0.0, t_at, t_at + edge, 1.0], [0.0, 0.0, VDD, VDD])


def waves(decided=None, valid_edge=27, i_data=8e-3, i_else=20e-3, ripple=0.004):
    dec = {rcp.FIRST + k: int(b) for k, b in enumerate(BITS)}
    dec.update(decided or {})
    dout = np.zeros_like(T)
    for n in range(valid_edge, 37):
        dout = np.where(T >= n * P + DELAY, dec.get(n - 1, 0) * VDD, dout)
    data = (T >= rcp.FIRST * P) & (T <= (rcp.FIRST + len(BITS)) * P)
    idd = -np.where(data, i_data, i_else)
    vsup = VDD + np.where(data, ripple / 2 * np.sin(2 * np.pi * T / 7e-9), 0.05 * np.sin(2 * np.pi * T / 3e-9))
    return {"en": step(7e-9), "valid": step(valid_edge * P + DELAY), "dout": dout, "vd": np.zeros_like(T),
            "idd": idd, "vsup": vsup}


def test_the_stimulus_has_a_one_and_a_zero_at_each_amplitude():
    assert list(BITS) == [1, 0, 1, 0, 1, 0, 1, 0]


def test_a_right_frame_has_no_errors_and_its_power_and_ripple():
    f, expected, got = rcp.figures(T, waves(), BITS, 1.2)
    assert f["errors"] == 0 and f["errors_10mv"] == 0 and f["errors_70mv"] == 0
    assert f["valid_rise_window"] == 26 and f["valid_rise_bit"] == 0
    assert len(expected) == 9
    # 8 mA at 1.2 V over the data part only (20 mA elsewhere), to 0.1 %
    assert f["power_mw"] == pytest.approx(9.6, rel=1e-3)
    # 4 mV peak to peak inside the data part, not the 100 mV outside it
    assert f["supply_ripple_mv"] == pytest.approx(4.0, rel=0.02)
    assert f["t_valid_ns"] == pytest.approx(270.7 - 7.0, abs=0.1)


@pytest.mark.parametrize("window, which", [(26, "errors_10mv"), (28, "errors_10mv"), (31, "errors_10mv"),
                                           (32, "errors_70mv"), (35, "errors_70mv")])
def test_a_wrong_decision_lands_in_its_amplitude(window, which):
    bit = 1 if window == 26 else 1 - int(BITS[window - rcp.FIRST])
    f, _, _ = rcp.figures(T, waves({window: bit}), BITS, 1.2)
    assert f["errors"] == 1 and f[which] == 1
    other = "errors_70mv" if which == "errors_10mv" else "errors_10mv"
    assert f[other] == 0


def test_a_run_that_stops_before_the_data_fails():
    short = T < 250e-9
    w = {k: v[short] for k, v in waves().items()}
    with pytest.raises(ValueError):
        rcp.figures(T[short], w, BITS, 1.2)
