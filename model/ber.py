"""Bit error rate of the AUTIR model, analytic and by seeded Monte Carlo, and the ideal
energy detector's for reference.

On-off keying, '0' and '1' equally likely. A window's decision variable is the charge at
the latch less the threshold's: x = Q_latch(A) + r + n - Q_th, '1' when x > 0, where r is
the calibration's residual (within +-1/2 LSB) and n the window's noise. Analytic: n is
Gaussian, with sigma0 for an empty window (the devices' noise and the LNA noise's own
square) and sigma1 for a pulse (plus the LNA noise through the squarer's slope):
    P(1 | 0) = Q((Q_th - r) / sigma0),   P(0 | 1) = Q((Q_latch(A) + r - Q_th) / sigma1),
    BER = (P(1 | 0) + P(0 | 1)) / 2.
The Monte Carlo draws the LNA's output noise as a Gaussian process with its PSD, runs it
with the pulse through the squarer's polynomial and the integrator's weight, adds the
devices' noise, and counts wrong decisions: a fixed number of windows from a fixed seed.
"""
import numpy as np
from scipy import optimize, stats

from model import autir_model as m


def q_function(x):
    """Gaussian tail probability Q(x)."""
    return stats.norm.sf(x)


class Decision:
    """What the decision needs at a corner: the chain's blocks, the pulse's centre, the
    calibration's residual r and the threshold's charge q_th (C), the devices' noise
    sigma_dev (C), the droop."""

    def __init__(self, blocks, centre):
        self.blocks = blocks
        self.centre = centre
        self.code, self.r = m.calibrate(blocks.zero + blocks.cmp_offset, blocks.lsb)
        self.q_th = blocks.q_th
        self.sigma_nn = m.sigma_noise_noise(blocks)
        self.sigma0 = float(np.hypot(blocks.sigma_dev, self.sigma_nn))

    def q_latch(self, amp):
        """The pulse's charge at the latch (C)."""
        return m.latch_charge(m.chain(self.blocks, amp, self.centre)["q_end"], self.blocks.droop)

    def sigma1(self, amp):
        """A pulse window's noise (C)."""
        return float(np.sqrt(self.sigma0 ** 2 + m.sigma_signal_noise(self.blocks, amp, self.centre) ** 2))

    def error_probabilities(self, amp):
        """(P(1 | 0), P(0 | 1)) at available peak amp (V), analytic."""
        p10 = q_function((self.q_th - self.r) / self.sigma0)
        p01 = q_function((self.q_latch(amp) + self.r - self.q_th) / self.sigma1(amp))
        return float(p10), float(p01)

    def ber(self, amp):
        """Analytic bit error rate at available peak amp (V)."""
        return 0.5 * sum(self.error_probabilities(amp))

    def amplitude_at(self, ber_target, lo=1e-3, hi=20e-3):
        """The available peak (V) at which the analytic BER falls to ber_target, within the
        sweep's 1 to 20 mV (Brent's method on log BER, which falls with the amplitude there).
        The LNA's and the squarer's polynomials hold within their tones' span (sq_in up to
        about 0.29 and 0.26 V, reached near 15 mV); far above it they turn, so no search
        goes beyond the sweep."""
        f = lambda a: np.log(self.ber(a)) - np.log(ber_target)  # noqa: E731
        if f(lo) < 0 or f(hi) > 0:
            raise ValueError(f"BER {ber_target:g} is not crossed between {lo * 1e3:g} and {hi * 1e3:g} mV")
        return optimize.brentq(f, lo, hi, xtol=1e-7)

    def monte_carlo(self, amp, windows, seed, batch=2000):
        """Seeded Monte Carlo of the model: `windows` '1' windows at amp and as many empty
        ones. Returns (ber, errors_0, errors_1).
        It runs on every second point of the model's grid over its first 4.1 ns (4 ps steps;
        the window ends by 3.5 ns at every corner, and the noise, periodic over 4.1 ns, is
        correlated over well under 1 ns). The LNA's output noise is a Gaussian process of
        the swept PSD S(f) |G(f)|^2: a cos and a sin part of variance S df at each frequency
        of the grid where S is not zero."""
        b = self.blocks
        rng = np.random.default_rng(seed)
        n = m.N_GRID // 2
        dt = 2 * m.DT
        fg = np.fft.rfftfreq(n, dt)
        df = fg[1] - fg[0]
        psd = m.noise_psd_on_grid(b, fg, m.squarer_input_response(b.f_tone, b.conv_rel, fg))
        live = np.nonzero(psd > 0)[0]
        scale = np.sqrt(psd[live] * df) * (n / 2.0)
        fine = m.chain(b, amp, self.centre)
        v_sig = fine["v_g"][::2][:n]
        w = fine["w"][::2][:n]
        mean_i = m.noise_mean_current(b)
        errors = {0: 0, 1: 0}
        for bit, v0 in ((0, np.zeros(n)), (1, v_sig)):
            left = windows
            while left > 0:
                k = min(batch, left)
                spectrum = np.zeros((k, len(fg)), dtype=complex)
                spectrum[:, live] = (rng.standard_normal((k, len(live)))
                                     - 1j * rng.standard_normal((k, len(live)))) * scale
                v = v0[None, :] + np.fft.irfft(spectrum, n, axis=1)
                i_d = m.squarer_current(v, b.k) - mean_i
                q = m.latch_charge(i_d @ w * dt, b.droop)
                x = q + self.r + rng.standard_normal(k) * b.sigma_dev - self.q_th
                errors[bit] += int(np.sum(x > 0)) if bit == 0 else int(np.sum(x <= 0))
                left -= k
        return 0.5 * (errors[0] + errors[1]) / windows, errors[0], errors[1]


def ideal_energy_detector_ber(amp, nf_db=5.0, t_window=1e-9, f_lo=3.1e9, f_hi=5.0e9):
    """BER of an ideal energy detector (architecture, the signal: NF 5 dB, a 1 ns window):
    an ideal band-pass of 3.1 to 5.0 GHz, the energy Y = (2 / N0) integral of r^2 over
    t_window, N0 = k T0 F. Y is chi-square with 2 T W degrees of freedom for an empty
    window, non-central with lambda = 2 E_s / N0 for a pulse, E_s the pulse's available
    energy within the band; the threshold is the best one for each amplitude."""
    f = np.linspace(f_lo, f_hi, 2001)
    e_s = float(np.sum(m.pulse_esd(f, amp)) * (f[1] - f[0]))
    n0 = m.K_BOLTZMANN * m.T0 * 10.0 ** (nf_db / 10.0)
    dof = 2.0 * t_window * (f_hi - f_lo)
    lam = 2.0 * e_s / n0

    def pe(eta):
        return 0.5 * (stats.chi2.sf(eta, dof) + stats.ncx2.cdf(eta, dof, lam))

    best = optimize.minimize_scalar(pe, bounds=(dof, dof + lam), method="bounded",
                                    options={"xatol": 1e-6 * (dof + lam)})
    return float(best.fun)
