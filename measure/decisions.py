"""Decision and window measurements of the AUTIR receiving benches (rx, mc, wake).

Waveforms come from ngspice's wrdata: each vector as a (time, value) pair of columns.
Bit k of a data set lies in CLK cycle first + k; its decision is registered at the CLK
rising edge that ends the cycle and appears on DOUT after the controller's output delay.
DOUT is sampled mid-way through the next cycle. A decision is missing, and counts as an
error, where VALID is low at the sample, DOUT lies between 10% and 90% of VDD, or the
waveform ends before the sample. The decision that DOUT holds as VALID rises is a bit too
(architecture, Macro ports: every DOUT sampled while VALID is high is a decision), of an
empty window before the data, so '0' (frame_decisions).
"""
import numpy as np


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as
    {name: (time, value)} for the given names (aliases in the order written after time)."""
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or len(header) != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[1]} columns, header {len(header)}, for {len(names)} vectors and time")
    return {n: (data[:, 0], data[:, i + 1]) for i, n in enumerate(names)}


def sample(t, v, at):
    """v at time(s) `at` by linear interpolation; NaN outside the waveform."""
    at = np.asarray(at, dtype=float)
    out = np.interp(at, t, v)
    return np.where((at < t[0]) | (at > t[-1]), np.nan, out)


def decisions(t, dout, valid, vdd, first, nbits, period=10e-9, offset=15e-9):
    """The decision read for each bit: 1, 0, or -1 where it is missing.

    The sample for bit k is at (first + k) * period + offset: by default mid-way through the
    cycle after the window, after the register edge that ends the window's cycle.
    """
    ts = (first + np.arange(nbits)) * period + offset
    d = sample(t, dout, ts)
    ok = sample(t, valid, ts)
    got = np.full(nbits, -1)
    got[d > 0.9 * vdd] = 1
    got[d < 0.1 * vdd] = 0
    got[~(ok > 0.5 * vdd)] = -1  # also NaN: past the end of the run
    got[np.isnan(d)] = -1
    return got


def valid_rise_window(t, valid, vdd, period=10e-9):
    """The window whose decision DOUT holds as VALID rises: VALID rises at a register edge (a
    CLK rise, at a multiple of the period) plus the controller's output delay (under a
    period), and that edge registers the decision of the cycle before it. Raises ValueError
    when VALID never rises."""
    t_valid = crossing(t, valid, 0.5 * vdd)
    if not np.isfinite(t_valid):
        raise ValueError("VALID did not rise")
    return int(np.floor(t_valid / period)) - 1


def frame_decisions(t, dout, valid, vdd, first, bits, period=10e-9, offset=15e-9):
    """The decision at VALID's rise and those of a data set whose bit k lies in cycle
    first + k: returns (window, expected, got), window being VALID's rise window and the
    first entry of expected and got its decision, an empty window's, so '0'. A VALID that
    rises at or after the first data window makes its decision a data bit: then expected
    and got hold the data alone (the data decisions before VALID read as missing)."""
    w0 = valid_rise_window(t, valid, vdd, period)
    bits = np.asarray(bits, dtype=int)
    got = decisions(t, dout, valid, vdd, first, len(bits), period, offset)
    if w0 >= first:
        return w0, bits, got
    rise = decisions(t, dout, valid, vdd, w0, 1, period, offset)
    return w0, np.concatenate([[0], bits]), np.concatenate([rise, got])


def count_errors(expected, got):
    """Bit errors: a wrong or missing decision is one error each."""
    expected = np.asarray(expected)
    got = np.asarray(got)
    if expected.shape != got.shape:
        raise ValueError("expected and read bits differ in number")
    return int(np.sum(got != expected))


def window_charge_fc(t, vd, first, nbits, c_int=150e-15, period=10e-9, latch=4.9e-9):
    """vip - vin just before each window's latch, as charge (fC) on the integration cap."""
    ts = (first + np.arange(nbits)) * period + latch
    return sample(t, vd, ts) * c_int * 1e15


def crossing(t, v, level, rising=True, after=0.0):
    """First time after `after` at which v crosses level (linear), or NaN."""
    m = t >= after
    t, v = t[m], v[m]
    s = (v >= level) if rising else (v <= level)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def average(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoidal on the simulator's own points)."""
    m = (t >= t0) & (t <= t1)
    if np.sum(m) < 2 or t[m][0] > t0 + 0.01 * (t1 - t0) or t[m][-1] < t1 - 0.01 * (t1 - t0):
        raise ValueError("the waveform does not cover the averaging interval")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def trim_code(bits_v, vdd):
    """Code from the six trim bit voltages (t5 first)."""
    code = 0
    for v in bits_v:
        code = 2 * code + int(v > 0.5 * vdd)
    return code


def deck_figure(path, name):
    """The value a deck printed as "name = number" in its log (ngspice's print), or an
    error when it is missing: a post script's figures may rest on one of the deck's."""
    import re
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", open(path).read(), re.M)
    if not found:
        raise ValueError(f"{path}: no line '{name} = number'")
    return float(found[-1])


def print_figures(figures):
    """Print the figures as "name = value" lines, as signoff reads them; False (and a line
    saying so) when one of them is not a finite number."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{name}: not measured")
            return False
        print(f"{name} = {float(value):.6g}")
    return True
