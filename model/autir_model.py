"""Behavioural model of the AUTIR receiver: one function a block, as its equations.

The chain, for one window (time t from the CLK rise of the bit's cycle):

    v_oc(t)   the source's open-circuit voltage: 2 A P(t - t_c) / 0.4289, P(x) = (x / tau)
              exp(-(x / tau)^2), tau = 56 ps, A the available peak (specification)
    v_lin(t)  = F^-1{ H(f) V_oc(f) }, H the LNA's complex gain from the open-circuit voltage
              to sq_in (magnitude and phase of the .ac, the squarer on the integrator as
              its load)
    v_sq(t)   = v_lin + a_3 v_lin^3 + a_5 v_lin^5: the LNA's output compression (tones)
    v_g(t)    = F^-1{ G(f) V_sq(f) }, G the squarer's input response: |G(f)|^2 is its tone
              conversion at f over that at 4 GHz
    i_d(t)    = sum_n k_2n v_g(t)^(2n): the squarer's differential output current (the
              current sunk from ion less that from iop), an even polynomial with its
              compression; its output offset at rest is held by the integrator's auto-zero
    Q_end     = integral of w(t) i_d(t) dt: the charge on C_int at the window's end, w(t) the
              share of a short charge at iop/ion at time t that reaches C_int
    Q_latch   = (1 - droop) Q_end: the charge that the comparator decides on
    decision  '1' when Q_latch + r + n > Q_th: r the zero-level that calibration leaves
              (within +-1/2 LSB), Q_th the threshold's charge, n the window's noise

Noise (thermal, of the source and the devices), as charge on C_int:
    sigma_dev  the squarer's, integrator's, trim DAC's and comparator's own noise in one
               window (the bbnoise kind of run)
    sigma_sn   the LNA's output noise n(t) at sq_in (source and LNA devices, PSD S(f)) as the
               squarer's slope passes it: dQ = integral of w(t) i_d'(v_g(t)) n_g(t) dt, so
               sigma_sn^2 = integral over f of S(f) |G(f)|^2 |X(f)|^2 df, x(t) = w(t) i_d'(v_g(t))
    sigma_nn   the noise's own square, k_2 n_g^2: its mean is a steady current, which the
               auto-zero holds; its spread is 2 k_2^2 double-integral w(t) w(t') R(t - t')^2

Units: SI throughout (V, A, C, s, Hz); the bench prints charges in fC.
"""
from math import comb

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0 = 290.0          # the noise figure's reference temperature (IEEE)
R0 = 50.0           # source resistance
TAU = 56e-12        # the monocycle's tau (specification)
PEAK = 0.4289       # max of x exp(-x^2), at x = 1/sqrt(2)

# The model's time grid: 2 ps steps over 8.192 ns from the CLK rise (the window, the pulse
# and the LNA's ringing fit well inside; the FFT's wrap-around lies beyond 8 ns).
DT = 2e-12
N_GRID = 4096


def time_grid(n=N_GRID, dt=DT):
    """Sample times from the CLK rise (s)."""
    return np.arange(n) * dt


def freq_grid(n=N_GRID, dt=DT):
    """The frequencies of the grid's real FFT (Hz)."""
    return np.fft.rfftfreq(n, dt)


# --- the pulse -------------------------------------------------------------------------

def monocycle(t, amp, centre, tau=TAU):
    """Available voltage of the specification's monocycle: amp P(t - centre) / 0.4289."""
    x = (np.asarray(t) - centre) / tau
    return amp * x * np.exp(-x * x) / PEAK


def source_voltage(t, amp, centre, tau=TAU):
    """Open-circuit voltage of the 50 ohm source: twice the available voltage."""
    return 2.0 * monocycle(t, amp, centre, tau)


def pulse_energy(amp, tau=TAU, r=R0):
    """Energy the pulse delivers into a matched load (J): integral of v^2 / R, with
    integral of P^2 = tau sqrt(pi / 2) / 4."""
    return (amp / PEAK) ** 2 * tau * np.sqrt(np.pi / 2.0) / 4.0 / r


def pulse_esd(f, amp, tau=TAU, r=R0):
    """One-sided energy spectral density of the available pulse into R (J/Hz):
    |FT of x exp(-x^2), x = t / tau| = pi^1.5 tau^2 f exp(-(pi tau f)^2)."""
    f = np.asarray(f, dtype=float)
    spectrum = np.pi ** 1.5 * tau ** 2 * f * np.exp(-(np.pi * tau * f) ** 2)
    return 2.0 * (amp / PEAK) ** 2 * spectrum ** 2 / r


# --- LNA ----------------------------------------------------------------------------------

def on_grid(freq, values, fg):
    """A response sampled at freq, interpolated onto the grid's frequencies fg; zero
    outside the sweep (the sweep covers the pulse's spectrum: 10 MHz to 20 GHz)."""
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return (np.interp(fg, freq, values.real, left=0.0, right=0.0)
                + 1j * np.interp(fg, freq, values.imag, left=0.0, right=0.0))
    return np.interp(fg, freq, values, left=0.0, right=0.0)


def lna_output(v_oc, freq, h, dt=DT):
    """v_sq(t) = F^-1{H(f) V_oc(f)}: the LNA's output at sq_in for the source's
    open-circuit voltage v_oc (on the time grid), H its complex gain from the open-circuit
    voltage (magnitude and phase), swept at freq."""
    n = len(v_oc)
    fg = np.fft.rfftfreq(n, dt)
    return np.fft.irfft(np.fft.rfft(v_oc) * on_grid(freq, h, fg), n)


def fit_lna_compression(x_lin, ratio):
    """The LNA's output compression as an odd polynomial at sq_in, v = x + a_3 x^3 + a_5 x^5
    of the linear output x, from tone bursts: the fundamental's amplitude over the linear
    one, ratio = 1 + 3/4 a_3 X^2 + 5/8 a_5 X^4 at the linear output amplitude X (its
    describing function). The tones at 3.1, 4 and 5 GHz fall on one curve of X (the cascode
    and the load compress the output swing), so the compression is taken as the output's.
    Least squares; returns (a_3, a_5) in 1/V^2, 1/V^4."""
    x_lin = np.asarray(x_lin, dtype=float)
    basis = np.column_stack([0.75 * x_lin ** 2, 0.625 * x_lin ** 4])
    (a3, a5), *_ = np.linalg.lstsq(basis, np.asarray(ratio, dtype=float) - 1.0, rcond=None)
    return float(a3), float(a5)


def lna_compression(v_lin, a):
    """sq_in from the LNA's linear output: v_lin + a_3 v_lin^3 + a_5 v_lin^5."""
    v_lin = np.asarray(v_lin, dtype=float)
    return v_lin + a[0] * v_lin ** 3 + a[1] * v_lin ** 5


def gain_available_db(h):
    """Voltage gain from the source's available voltage (half the open circuit), dB."""
    return 20.0 * np.log10(2.0 * np.abs(h))


def noise_factor(inoise_v_rthz, r=R0, t0=T0):
    """F(f) = inoise^2 / (4 k T0 R): .noise's equivalent input noise, with the source held at
    T0, over the source resistor's own."""
    return np.asarray(inoise_v_rthz) ** 2 / (4.0 * K_BOLTZMANN * t0 * r)


def lna_noise_psd(onoise_v_rthz):
    """One-sided PSD (V^2/Hz) of the noise at sq_in: the source's (at T0) and the LNA's
    devices', as .noise gives it at the output; equal to 4 k T0 R F(f) |H(f)|^2."""
    return np.asarray(onoise_v_rthz) ** 2


# --- squarer ------------------------------------------------------------------------------

def tone_mean_factor(n):
    """Mean of cos^(2n) over a period: C(2n, n) / 4^n (1/2, 3/8, 5/16, ...)."""
    return comb(2 * n, n) / 4.0 ** n


def fit_squarer(amps, i_mean, order=3):
    """The squarer's even polynomial i_d(v) = sum_{n=1..order} k_2n v^(2n) from the mean
    differential current of tone bursts (offset at rest taken off) at peak amplitudes amps:
    a tone's mean is sum k_2n C(2n, n) / 4^n a^(2n). Least squares on the relative error.
    Returns [k_2, k_4, ...] (A/V^2, A/V^4, ...)."""
    amps = np.asarray(amps, dtype=float)
    i_mean = np.asarray(i_mean, dtype=float)
    if len(amps) < order + 1:
        raise ValueError("fewer tone amplitudes than coefficients plus one")
    basis = np.column_stack([tone_mean_factor(n) * amps ** (2 * n) for n in range(1, order + 1)])
    scale = 1.0 / np.abs(i_mean)
    k, *_ = np.linalg.lstsq(basis * scale[:, None], i_mean * scale, rcond=None)
    return k


def squarer_tone_mean(a, k):
    """Mean differential current of a tone of peak a through the polynomial k."""
    return sum(kn * tone_mean_factor(n) * np.asarray(a, dtype=float) ** (2 * n)
               for n, kn in enumerate(k, start=1))


def squarer_current(v, k):
    """i_d = sum k_2n v^(2n): the squarer's differential output current for v at its input
    (by Horner's rule in v^2)."""
    v2 = np.square(np.asarray(v, dtype=float))
    out = np.zeros_like(v2)
    for kn in reversed(list(k)):
        out = (out + kn) * v2
    return out


def squarer_slope(v, k):
    """d i_d / d v = sum 2n k_2n v^(2n - 1)."""
    v = np.asarray(v, dtype=float)
    return sum(2 * n * kn * v ** (2 * n - 1) for n, kn in enumerate(k, start=1))


def squarer_input_response(f_tone, conv_rel, fg):
    """|G(f)| on the grid fg from the tone conversion at f_tone relative to 4 GHz:
    |G|^2 = conv_rel. Interpolated between the tones and held flat beyond them; zero phase.
    The Gilbert cell multiplies two copies of sq_in (one through each port's coupling
    capacitor); the tones give the diagonal of that product, |G(f)|^2, and the pulse at
    sq_in lies within the tones' span (its energy is mostly in 2.5 to 6 GHz), so a filter
    of that magnitude before a square stands for it."""
    order = np.argsort(f_tone)
    g2 = np.interp(fg, np.asarray(f_tone)[order], np.asarray(conv_rel)[order])
    return np.sqrt(np.maximum(g2, 0.0))


def squarer_input(v_sq, g_grid, dt=DT):
    """v_g(t) = F^-1{G(f) V_sq(f)}: sq_in as the squarer's conversion sees it."""
    n = len(v_sq)
    return np.fft.irfft(np.fft.rfft(v_sq) * g_grid, n)


# --- integrator ---------------------------------------------------------------------------

def weight_on_grid(t_w, w, t):
    """The integrator's weight w(t), measured at the times t_w, on the grid t; zero outside
    the measured span (charge before the gate is taken by the auto-zero; after the
    integration switch opens nothing reaches C_int)."""
    return np.interp(t, t_w, w, left=0.0, right=0.0)


def window_charge(i_d, w_grid, dt=DT):
    """Q_end = integral of w(t) i_d(t) dt: the charge on C_int at the window's end (C)."""
    return float(np.sum(w_grid * i_d) * dt)


def latch_charge(q_end, droop):
    """The charge at the latch: Q_end less the droop from the window's end."""
    return q_end * (1.0 - droop)


# --- the chain --------------------------------------------------------------------------

class Blocks:
    """A corner's block figures, as the model bench's block runs give them.

    freq, h         the LNA's sweep (Hz) and complex gain from the open-circuit voltage
    a_lna           the LNA's output compression (a_3, a_5)
    onoise          the noise at sq_in (V/sqrt(Hz)) over freq, source at T0
    k               the squarer's polynomial [k_2, k_4, k_6] (A/V^2n)
    f_tone, conv_rel  tone frequencies and conversion relative to 4 GHz
    t_w, w          the integrator's weight at the window's end, times from the CLK rise
    droop           window's end to the latch
    lsb             the trim step (C), zero the empty window's charge at code 32 with VTH at
                    0 V (C), q_th the threshold's charge at VTH 0.50 V (C)
    sigma_dev       one window's device noise at C_int (C); cmp_offset the comparator's
                    input offset as charge on C_int (C)
    """

    def __init__(self, **kw):
        self.__dict__.update(kw)

    def grids(self, n=N_GRID, dt=DT):
        t = time_grid(n, dt)
        fg = freq_grid(n, dt)
        return t, fg, weight_on_grid(self.t_w, self.w, t), squarer_input_response(self.f_tone, self.conv_rel, fg)


def chain(blocks, amp, centre, n=N_GRID, dt=DT):
    """The model's window for one pulse of available peak amp (V) centred at centre (s)
    after the CLK rise. Returns a dict of waveforms (t, v_oc, v_sq, v_g, i_d, w) and Q_end (C)."""
    t, fg, w, g = blocks.grids(n, dt)
    v_oc = source_voltage(t, amp, centre)
    v_lin = lna_output(v_oc, blocks.freq, blocks.h, dt)
    v_sq = lna_compression(v_lin, blocks.a_lna)
    v_g = squarer_input(v_sq, g, dt)
    i_d = squarer_current(v_g, blocks.k)
    return {"t": t, "v_oc": v_oc, "v_lin": v_lin, "v_sq": v_sq, "v_g": v_g, "i_d": i_d, "w": w,
            "q_end": window_charge(i_d, w, dt)}


# --- noise ------------------------------------------------------------------------------

def noise_psd_on_grid(blocks, fg, g):
    """S(f) |G(f)|^2 on the grid fg (g: |G| there): the LNA's output noise as the squarer
    converts it."""
    return on_grid(blocks.freq, lna_noise_psd(blocks.onoise), fg) * g ** 2


def sigma_signal_noise(blocks, amp, centre, n=N_GRID, dt=DT):
    """sigma_sn (C): the LNA's noise through the squarer's slope at the pulse, weighted."""
    c = chain(blocks, amp, centre, n, dt)
    _, fg, _, g = blocks.grids(n, dt)
    x = c["w"] * squarer_slope(c["v_g"], blocks.k)
    spectrum = np.abs(np.fft.rfft(x) * dt) ** 2
    df = fg[1] - fg[0]
    return float(np.sqrt(np.sum(noise_psd_on_grid(blocks, fg, g) * spectrum) * df))


def noise_autocorrelation(psd, df, n):
    """R(tau) on the grid's lags from a one-sided PSD on the rfft bins: sum S df cos."""
    return np.fft.irfft(psd * df, n) * n / 2.0


def sigma_noise_noise(blocks, n=N_GRID, dt=DT):
    """sigma_nn (C): the spread of k_2 integral of w n_g^2 dt for Gaussian n_g:
    Var = 2 k_2^2 sum over lags of R(tau)^2 (w * w)(tau) dt^2."""
    _, fg, w, g = blocks.grids(n, dt)
    df = fg[1] - fg[0]
    r = noise_autocorrelation(noise_psd_on_grid(blocks, fg, g), df, n)
    # circular autocorrelation of w (w is zero over most of the grid, so no wrap)
    ww = np.fft.irfft(np.abs(np.fft.rfft(w)) ** 2, n)
    return float(np.sqrt(2.0 * blocks.k[0] ** 2 * np.sum(r ** 2 * ww) * dt * dt))


def noise_mean_current(blocks, n=N_GRID, dt=DT):
    """Mean of i_d(n_g) for the noise alone (A): held by the auto-zero, so taken off every
    window. sum k_2n (2n - 1)!! sigma^(2n)."""
    _, fg, _, g = blocks.grids(n, dt)
    var = float(np.sum(noise_psd_on_grid(blocks, fg, g)) * (fg[1] - fg[0]))
    dfact = [1.0, 3.0, 15.0, 105.0]
    return sum(kn * dfact[i] * var ** (i + 1) for i, kn in enumerate(blocks.k))


# --- calibration and decision -------------------------------------------------------------

def calibrate(zero, lsb, bits=6):
    """The controller's search on a noiseless zero-level: from code 0, bits MSB first, each
    tried and kept while the window's level with the half-LSB cell on, zero + lsb / 2 -
    (code - 32) lsb, is still above zero (larger codes push it down). Returns (code,
    residual), residual = zero - (code - 32) lsb: the decision level it leaves, within
    +-1/2 LSB where the range holds it."""
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if zero + 0.5 * lsb - (trial - 32) * lsb > 0:
            code = trial
    return code, zero - (code - 32) * lsb
