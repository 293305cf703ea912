"""Tests of measure/decisions.py on small synthetic waveforms."""
import numpy as np
import pytest

from measure import decisions as d

VDD = 1.2
P = 10e-9


def dout_wave(bits, first, delay=0.7e-9, edge=100e-12, tail=2):
    """DOUT as the controller drives it: bit k appears after the edge ending cycle first + k."""
    t = [0.0]
    v = [0.0]
    for k, b in enumerate(bits):
        te = (first + k + 1) * P + delay
        t += [te, te + edge]
        v += [v[-1], b * VDD]
    t.append((first + len(bits) + tail) * P)
    v.append(v[-1])
    dense = np.arange(0.0, t[-1], 10e-12)   # on a 10 ps grid, as a simulator would write it
    return dense, np.interp(dense, t, v)


def test_all_right_reads_zero_errors():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, v = dout_wave(bits, first=3)
    got = d.decisions(t, v, np.full_like(v, VDD), VDD, 3, len(bits))
    assert list(got) == bits
    assert d.count_errors(bits, got) == 0


def test_wrong_bit_is_one_error():
    bits = [1, 0, 1, 1]
    t, v = dout_wave([1, 1, 1, 1], first=0)
    assert d.count_errors(bits, d.decisions(t, v, np.full_like(v, VDD), VDD, 0, 4)) == 1


def test_missing_decision_counts_as_error():
    """A DOUT stuck mid-rail, VALID low, or a run that ends early: each is an error."""
    bits = [1, 0, 1, 0]
    t, v = dout_wave(bits, first=0)
    mid = v.copy()
    mid[(t > 3.0 * P)] = 0.5 * VDD          # bits 2 and 3 (sampled at 35 and 45 ns) never resolve
    assert d.count_errors(bits, d.decisions(t, mid, np.full_like(v, VDD), VDD, 0, 4)) == 2
    valid = np.where(t < 1.6 * P, 0.0, VDD)  # bit 0 (sampled at 15 ns) while VALID is still low
    assert d.count_errors(bits, d.decisions(t, v, valid, VDD, 0, 4)) == 1
    short = t < 3.2 * P                      # the run stops before bits 2 and 3 are sampled
    assert d.count_errors(bits, d.decisions(t[short], v[short], np.full(short.sum(), VDD), VDD, 0, 4)) == 2


def test_late_decision_is_an_error():
    """A decision that reaches DOUT after the sample is read as the old value."""
    bits = [0, 1]
    t, v = dout_wave(bits, first=0, delay=6e-9)   # 1 ns after the mid-cycle sample
    assert d.count_errors(bits, d.decisions(t, v, np.full_like(v, VDD), VDD, 0, 2)) == 1


def test_count_errors_needs_equal_lengths():
    with pytest.raises(ValueError):
        d.count_errors([1, 0], [1])


def test_window_charge_and_crossing():
    t = np.linspace(0, 50e-9, 5001)
    vd = np.where((t % P) > 2.5e-9, 0.02, 0.0)
    q = d.window_charge_fc(t, vd, 1, 3)
    assert np.allclose(q, 0.02 * 150e-15 * 1e15)
    en = np.where(t > 7e-9, VDD, 0.0)
    assert abs(d.crossing(t, en, VDD / 2) - 7e-9) < 2e-11


def test_average_needs_cover():
    t = np.linspace(0, 10e-9, 101)
    assert d.average(t, np.ones_like(t), 1e-9, 9e-9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        d.average(t, np.ones_like(t), 1e-9, 20e-9)


def test_trim_code():
    assert d.trim_code([VDD, 0, 0, 0, 0, 0], VDD) == 32
    assert d.trim_code([0, VDD, 0, 0, VDD, VDD], VDD) == 19
