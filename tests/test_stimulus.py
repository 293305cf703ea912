"""Tests of measure/stimulus.py: the monocycle as the architecture defines it (The signal)."""
import numpy as np
import pytest

from measure import stimulus as s


def test_peak_is_the_amplitude_at_39_6_ps():
    t = np.linspace(-300e-12, 300e-12, 60001)
    v = s.monocycle(t, 0.01, 0.0)
    i = np.argmax(v)
    assert v[i] == pytest.approx(0.01, rel=1e-4)
    assert t[i] == pytest.approx(39.6e-12, abs=0.1e-12)
    assert v.min() == pytest.approx(-0.01, rel=1e-4)


def test_spectrum_peak_and_band_energy():
    dt = 0.5e-12
    t = np.arange(-100e-9, 100e-9, dt)          # long record: 5 MHz bins
    v = s.monocycle(t, 1.0, 0.0)
    f = np.fft.rfftfreq(len(t), dt)
    e = np.abs(np.fft.rfft(v)) ** 2
    assert f[np.argmax(e)] == pytest.approx(4.02e9, rel=0.01)
    band = (f >= 3.1e9) & (f <= 5.0e9)
    assert e[band].sum() / e.sum() == pytest.approx(0.38, abs=0.02)
    # 3.1 and 5.0 GHz lie about 0.5 dB below the peak
    peak = e.max()
    for edge in (3.1e9, 5.0e9):
        assert 10 * np.log10(np.interp(edge, f, e) / peak) == pytest.approx(-0.5, abs=0.2)


def test_pwl_points_place_each_pulse_and_keep_zero_between():
    pts = np.array(s.pwl_points([1e-9, 2e-9], [0.02, 0.0]))
    assert pts[0].tolist() == [0.0, 0.0]
    assert np.abs(pts[:, 1]).max() == pytest.approx(0.02, rel=0.01)
    assert pts[:, 0].max() < 1.3e-9            # a zero-amplitude bit writes no pulse
    with pytest.raises(ValueError):
        s.pwl_points([1e-9, 1.1e-9], [0.01, 0.01])


def test_prbs7_is_the_maximal_sequence():
    bits = s.prbs7(254, state=0x5A)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def _card_times(text):
    """The time of each point of a PWL card written by pwl_card (continuation lines)."""
    return [float(line.split()[1]) for line in text.splitlines() if line.startswith("+ ") and len(line.split()) == 3]


def test_a_card_keeps_points_a_fraction_of_a_ps_apart_distinct_late_in_a_run():
    # the pulse's 4 ps grid and the noise's 12.5 ps grid meet a fraction of a ps apart: points
    # 0.25 ps apart near 700 ns, which six significant digits would merge (design review H13)
    pts = [(0.0, 0.0)] + [(699.000e-9 + k * 0.25e-12, 0.001 * k) for k in range(8)]
    ts = _card_times(s.pwl_card("Vrf", "a", "0", pts))
    assert len(ts) == len(pts)
    assert all(b > a for a, b in zip(ts, ts[1:]))


@pytest.mark.parametrize("name", ["rx", "mc", "rx_late", "sat", "rx_cells"])
def test_every_generated_source_has_strictly_increasing_times(name):
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "benches" / f"{name}_stimulus.inc").read_text()
    ts = _card_times(text)
    assert len(ts) > 100
    assert all(b > a for a, b in zip(ts, ts[1:]))
