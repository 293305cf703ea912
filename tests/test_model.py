"""Tests of the behavioural model's functions (model/autir_model.py, model/ber.py)."""
import numpy as np
import pytest
from scipy import optimize

from model import autir_model as m
from model import ber


def test_pulse_peak_is_the_available_amplitude():
    t = np.linspace(-200e-12, 200e-12, 40001)
    v = m.monocycle(t, 0.010, 0.0)
    assert np.max(v) == pytest.approx(0.010, rel=1e-4)
    assert t[np.argmax(v)] == pytest.approx(m.TAU / np.sqrt(2), abs=0.02e-12)
    assert np.max(m.source_voltage(t, 0.010, 0.0)) == pytest.approx(0.020, rel=1e-4)


def test_pulse_energy_parseval():
    """Energy in time (integral of v^2 / R), in closed form, and over the spectrum agree."""
    amp = 0.010
    t = m.time_grid()
    v = m.monocycle(t, amp, 2e-9)
    e_time = np.sum(v ** 2) * m.DT / m.R0
    f = np.linspace(0.0, 60e9, 600001)
    e_freq = np.sum(m.pulse_esd(f, amp)) * (f[1] - f[0])
    e_fft = 2.0 * np.sum(np.abs(np.fft.rfft(v) * m.DT) ** 2) * (1.0 / (len(t) * m.DT)) / m.R0
    assert e_time == pytest.approx(m.pulse_energy(amp), rel=1e-6)
    assert e_freq == pytest.approx(m.pulse_energy(amp), rel=1e-4)
    assert e_fft == pytest.approx(m.pulse_energy(amp), rel=1e-3)
    # the architecture's figure: 0.19 fJ at 10 mV
    assert m.pulse_energy(amp) == pytest.approx(0.19e-15, rel=0.01)


def test_band_share_of_the_pulse_energy():
    """Architecture, the signal: 38 % of the energy in 3.1 to 5.0 GHz."""
    f = np.linspace(3.1e9, 5.0e9, 20001)
    share = np.sum(m.pulse_esd(f, 1.0)) * (f[1] - f[0]) / m.pulse_energy(1.0)
    assert share == pytest.approx(0.38, abs=0.005)


def test_lna_output_flat_gain_and_delay():
    """A flat gain of 3 with a pure delay of 100 ps shifts and scales the pulse."""
    freq = np.arange(10e6, 20e9 + 1, 10e6)
    h = 3.0 * np.exp(-2j * np.pi * freq * 100e-12)
    t = m.time_grid()
    v_oc = m.source_voltage(t, 0.01, 2e-9)
    out = m.lna_output(v_oc, freq, h)
    want = 3.0 * m.source_voltage(t, 0.01, 2.1e-9)
    assert np.max(np.abs(out - want)) < 1e-3 * np.max(np.abs(want))


def test_squarer_fit_recovers_the_polynomial():
    k = np.array([12e-3, -30e-3, 8e-3])
    amps = np.array([0.01, 0.04, 0.08, 0.12, 0.16, 0.2, 0.26, 0.1])
    means = m.squarer_tone_mean(amps, k)
    # the tone mean agrees with the time average of the polynomial
    ph = np.linspace(0, 2 * np.pi, 10001)[:-1]
    assert np.mean(m.squarer_current(0.2 * np.cos(ph), k)) == pytest.approx(m.squarer_tone_mean(0.2, k), rel=1e-9)
    assert m.fit_squarer(amps, means) == pytest.approx(k, rel=1e-6)


def test_squarer_slope_is_the_derivative():
    k = [12e-3, -30e-3, 8e-3]
    v = np.linspace(-0.3, 0.3, 61)
    dv = 1e-6
    num = (m.squarer_current(v + dv, k) - m.squarer_current(v - dv, k)) / (2 * dv)
    assert m.squarer_slope(v, k) == pytest.approx(num, rel=1e-5, abs=1e-12)


def test_lna_compression_fit():
    a = (-1.2, -4.0)
    x = np.array([0.05, 0.1, 0.15, 0.2, 0.25])
    ratio = 1 + 0.75 * a[0] * x ** 2 + 0.625 * a[1] * x ** 4
    assert m.fit_lna_compression(x, ratio) == pytest.approx(a, rel=1e-6)
    # the describing function: the fundamental of the compressed tone
    ph = np.linspace(0, 2 * np.pi, 4001)[:-1]
    y = m.lna_compression(0.2 * np.cos(ph), a)
    fund = 2 * np.mean(y * np.cos(ph))
    assert fund / 0.2 == pytest.approx(ratio[3], rel=1e-9)


def test_window_charge_of_a_steady_current():
    t = m.time_grid()
    w = m.weight_on_grid(np.array([1.0e-9, 1.0e-9 + 1e-15, 2.0e-9, 2.0e-9 + 1e-15]),
                         np.array([0.0, 0.7, 0.7, 0.0]), t)
    q = m.window_charge(np.full_like(t, 10e-6), w)
    assert q == pytest.approx(0.7 * 10e-6 * 1e-9, rel=2e-3)
    assert m.latch_charge(q, 0.01) == pytest.approx(0.99 * q)


@pytest.mark.parametrize("zero_lsb", np.linspace(-20.3, 20.7, 83))
def test_calibration_rounds(zero_lsb):
    lsb = 1.25e-15
    code, r = m.calibrate(zero_lsb * lsb, lsb)
    assert abs(r) <= 0.5 * lsb * (1 + 1e-12)
    assert code == 32 + int(np.floor(zero_lsb + 0.5))


def test_calibration_clips_at_the_range():
    code, r = m.calibrate(40 * 1.25e-15, 1.25e-15)
    assert code == 63 and r == pytest.approx(9 * 1.25e-15)


def test_noise_autocorrelation_at_zero_lag_is_the_variance():
    n = m.N_GRID
    fg = m.freq_grid()
    psd = np.where((fg > 3e9) & (fg < 5e9), 1e-18, 0.0)
    r = m.noise_autocorrelation(psd, fg[1] - fg[0], n)
    assert r[0] == pytest.approx(np.sum(psd) * (fg[1] - fg[0]), rel=1e-9)


def synthetic_blocks():
    """A small made-up chain for the BER tests: a flat gain of 8 over 2.5 to 6 GHz with a
    flat output noise, a plain square law and a flat weight."""
    freq = np.arange(10e6, 20e9 + 1, 10e6)
    band = (freq > 2.5e9) & (freq < 6e9)
    return m.Blocks(freq=freq, h=np.where(band, 8.0, 0.0).astype(complex),
                    onoise=np.where(band, 40e-9, 0.0), a_lna=(0.0, 0.0), k=[12e-3, 0.0, 0.0],
                    f_tone=np.array([2.5e9, 6e9]), conv_rel=np.array([1.0, 1.0]),
                    t_w=np.array([1.8e-9, 1.9e-9, 3.0e-9, 3.1e-9]), w=np.array([0.0, 0.75, 0.75, 0.0]),
                    droop=0.002, lsb=1.25e-15, zero=0.3e-15, q_th=14e-15, sigma_dev=0.42e-15,
                    cmp_offset=0.0)


def test_analytic_ber_against_monte_carlo():
    """The Gaussian BER against the seeded Monte Carlo of the same model, at the amplitude
    where the analytic BER is 1e-2: within three standard deviations of the count."""
    d = ber.Decision(synthetic_blocks(), 2.3e-9)
    amp = optimize.brentq(lambda a: np.log(d.ber(a)) - np.log(1e-2), 1e-3, 0.05)
    windows = 20000
    ber_mc, e0, e1 = d.monte_carlo(amp, windows, seed=7)
    p10, p01 = d.error_probabilities(amp)
    sd = np.sqrt(windows * (p10 * (1 - p10) + p01 * (1 - p01))) / (2 * windows)
    assert abs(ber_mc - d.ber(amp)) < 3 * sd
    assert e1 > 100


def test_ber_falls_with_amplitude():
    d = ber.Decision(synthetic_blocks(), 2.3e-9)
    b = [d.ber(a) for a in (8e-3, 9e-3, 10e-3, 11e-3)]
    assert all(x > y for x, y in zip(b, b[1:]))
    assert d.ber(2e-3) == pytest.approx(0.5, abs=1e-6)
    assert d.amplitude_at(1e-3) == pytest.approx(
        optimize.brentq(lambda a: d.ber(a) - 1e-3, 1e-3, 0.05), rel=1e-4)


def test_ideal_energy_detector_reaches_1e3_near_0p7_mv():
    """Architecture, the signal: an ideal energy detector with NF 5 dB and a 1 ns window
    reaches BER 1e-3 near 0.7 mV."""
    a = optimize.brentq(lambda x: np.log(ber.ideal_energy_detector_ber(x)) - np.log(1e-3), 0.3e-3, 2e-3)
    assert 0.6e-3 < a < 0.8e-3
