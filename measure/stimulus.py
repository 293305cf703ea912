"""Pulse stimuli for the AUTIR benches: Gaussian monocycles as PWL, and the PRBS bit pattern.

The signal (architecture, The signal): v(t) = A * P(t) / 0.4289 with
P(t) = (t / tau) * exp(-(t / tau)^2) and tau = 56 ps, so that A is the peak. A is the
available voltage; the bench's 50 ohm source swings 2 A open-circuit.
"""
import numpy as np

TAU = 56e-12
PEAK = 0.4289  # max of P(t) = (t/tau) exp(-(t/tau)^2), at t = tau / sqrt(2)


def monocycle(t, amp, centre, tau=TAU):
    """A * P(t - centre) / 0.4289: the monocycle of peak amp (V) centred at centre (s)."""
    x = (np.asarray(t) - centre) / tau
    return amp * x * np.exp(-x * x) / PEAK


def pwl_points(centres, amps, tau=TAU, span=4.0, step=4e-12):
    """PWL (time, value) pairs for monocycles at the given centres (s) and peaks (V).

    Each pulse is sampled every `step` over +-span*tau (the pulse is below 1e-6 of its
    peak outside); the source is 0 V between pulses. Centres must be at least
    2*span*tau apart and in increasing order.
    """
    pts = [(0.0, 0.0)]
    for c, a in zip(centres, amps):
        if a == 0:
            continue
        t = np.arange(-span * tau, span * tau + step / 2, step) + c
        if t[0] <= pts[-1][0]:
            raise ValueError("pulses overlap or are not in order")
        pts += list(zip(t, monocycle(t, a, c, tau)))
    return pts


def prbs7(n, state=0x7F):
    """n bits of the PRBS7 sequence x^7 + x^6 + 1 from a non-zero 7-bit state."""
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_card(name, node_p, node_n, pts):
    """An ngspice PWL voltage source card with continuation lines."""
    body = "\n".join(f"+ {t:.9e} {v:.6e}" for t, v in pts)
    return f"{name} {node_p} {node_n} PWL(\n{body}\n+ )\n"


def pwl_points_noisy(centres, amps, noise_sigma, seed, span=4.0, step=4e-12,
                     noise_span=0.75e-9, noise_step=12.5e-12, tau=TAU):
    """As pwl_points, with seeded gaussian noise added around each pulse.

    Around every pulse of non-zero amplitude, over +-noise_span of its centre, the noise is
    the linear interpolation of independent gaussian samples of standard deviation
    noise_sigma (V) taken every noise_step; elsewhere the source is the bare pulse train (0 V
    between pulses). The points are the union of the pulse's own grid and the noise grid.
    seed names a numpy generator seed, so that every run sees the same noise.
    """
    rng = np.random.default_rng(seed)
    pts = [(0.0, 0.0)]
    for c, a in zip(centres, amps):
        if a == 0:
            continue
        tn = np.arange(-noise_span, noise_span + noise_step / 2, noise_step) + c
        vn = rng.normal(0.0, noise_sigma, len(tn))
        vn[0] = vn[-1] = 0.0            # the noise starts and ends at 0 V, as the source does
        tp = np.arange(-span * tau, span * tau + step / 2, step) + c
        t = np.union1d(np.round(tn, 15), np.round(tp, 15))
        if t[0] <= pts[-1][0]:
            raise ValueError("pulses overlap or are not in order")
        v = monocycle(t, a, c, tau) + np.interp(t, tn, vn)
        pts += list(zip(t, v))
    return pts
