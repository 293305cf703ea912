"""Known-answer tests of the rx bench's bit count (measure/rx_post.py, bit_errors, and
measure/decisions.py, frame_decisions): the decision at VALID's rise is a bit, an empty
window that must read '0' (architecture, Macro ports, DOUT; design review H1)."""
import numpy as np
import pytest

from measure import decisions as d
from measure import rx_post as rp
from measure.rx_post import expected_bits

VDD = 1.2
P = 10e-9
FIRST = 32
T = np.arange(0.0, 700e-9, 10e-12)
DELAY = 0.7e-9          # the controller's output delay after its CLK edge


def step(t_at, edge=50e-12):
    return np.interp(T, [0.0, t_at, t_at + edge, 1.0], [0.0, 0.0, VDD, VDD])


def waves(valid_edge=27, decided=None):
    """VALID rising at CLK edge valid_edge (the edge at valid_edge x P), DOUT from that edge on
    the decision of the cycle before each edge: decided maps window -> bit, rx's bits in
    cycles 32 to 63 and '0' elsewhere unless given."""
    bits = expected_bits("rx")
    dec = {FIRST + k: int(b) for k, b in enumerate(bits)}
    dec.update(decided or {})
    dout = np.zeros_like(T)
    for n in range(valid_edge, 70):
        dout = np.where(T >= n * P + DELAY, dec.get(n - 1, 0) * VDD, dout)
    w = {"valid": step(valid_edge * P + DELAY), "dout": dout}
    return {n: (T, v) for n, v in w.items()}


def figures(w):
    f, _, _ = rp.bit_errors(T, w, VDD, expected_bits("rx"), FIRST)
    return f


def test_right_frame_has_no_error():
    f = figures(waves())
    assert f["errors_10mv"] == 0 and f["errors_70mv"] == 0
    assert f["valid_rise_window"] == 26
    assert f["valid_rise_bit"] == 0


def test_valid_rise_decision_of_one_is_an_error():
    """The H1 case: the decision on DOUT as VALID rises reads '1' in an empty window. A count
    that skips it (data only, from cycle 32) finds no error here."""
    w = waves(decided={26: 1})
    f = figures(w)
    assert f["valid_rise_bit"] == 1
    assert f["errors_10mv"] == 1 and f["errors_70mv"] == 0
    skipped = d.decisions(T, w["dout"][1], w["valid"][1], VDD, FIRST, 32)
    assert d.count_errors(expected_bits("rx"), skipped) == 0


def test_valid_rise_decision_is_read_from_its_own_window():
    """A '1' in the window before VALID's rise window (window 25, never under VALID) or in the
    one after it (window 27, which the count leaves out with the other windows before the
    data) must not be taken for the VALID-rise decision."""
    for other in (25, 27):
        f = figures(waves(decided={other: 1}))
        assert f["valid_rise_bit"] == 0 and f["errors_10mv"] == 0


def test_valid_rise_window_follows_valid():
    """The window comes from VALID's own edge, not from a fixed cycle: the old schedule
    (VALID at the 26th edge) reads window 25's decision as VALID rises."""
    f = figures(waves(valid_edge=26, decided={25: 1}))
    assert f["valid_rise_window"] == 25
    assert f["valid_rise_bit"] == 1 and f["errors_10mv"] == 1
    assert d.valid_rise_window(T, step(27 * P + 0.05e-9), VDD) == 26
    assert d.valid_rise_window(T, step(27 * P + 9.0e-9), VDD) == 26


def test_missing_valid_rise_decision_is_an_error():
    """DOUT mid-rail at the VALID-rise sample (275 ns) is a missing decision."""
    w = waves()
    dout = w["dout"][1].copy()
    dout[(T > 271e-9) & (T < 279e-9)] = 0.5 * VDD
    f = figures({"valid": w["valid"], "dout": (T, dout)})
    assert f["valid_rise_bit"] == -1 and f["errors_10mv"] == 1


def test_data_errors_keep_their_half():
    bits = expected_bits("rx")
    w = waves(decided={FIRST + 20: 1 - int(bits[20]), FIRST + 3: 1 - int(bits[3])})
    f = figures(w)
    assert f["errors_10mv"] == 1 and f["errors_70mv"] == 1


def test_late_valid_counts_data_as_missing():
    """VALID after the first data window: its decision is a data bit, and the data before it
    are missing."""
    f = figures(waves(valid_edge=35))
    assert f["valid_rise_window"] == 34
    assert f["valid_rise_bit"] == int(expected_bits("rx")[2])
    assert f["errors_10mv"] == 2   # windows 32 and 33 are read before VALID


def test_no_valid_raises():
    w = waves()
    with pytest.raises(ValueError):
        rp.bit_errors(T, {"valid": (T, np.zeros_like(T)), "dout": w["dout"]}, VDD,
                      expected_bits("rx"), FIRST)
