# The ladder searched on an ideal supply lost its match on the package

- What failed: with RFIN's bond wire (1 nH, 0.2 ohm) in series before C1 and the input
  loop returning through the VSS wires, the second cut's ladder (C1 1.80 pF, L2 3.52 nH,
  C2 0.18 pF, Lg 4.64 nH, Ls 0.30 nH, Ll 10.27 nH) gave S11 up to -4.95 / -4.76 / -4.81 /
  -5.08 dB (typ / slow_cold / slow_hot / fast_hot) and gain_min 22.6 / 23.0 / 21.4 /
  21.5 dB on the final package and supply network (scratch AC runs of the lna bench's
  circuit, 2026-12-21), against the architecture's -10 dB at typ and -8 dB at every corner.
- Cause: RFIN's 1 nH with C1 (1.8 pF) resonates at 3.75 GHz, in series with the ladder's
  input, and the shared VSS wires add about 0.5 nH to the input loop's return.
- Fix: C1, L2, C2, Lg, Ls and Ll searched again with the wire in place (Nelder-Mead over the
  values' logarithms, scratch script over the lna bench's circuit at the four corners,
  2026-12-21), for the highest lowest-corner pulse_gain_db within the LNA budget with 0.5 dB
  of margin, mu_min >= 1.03, Ls >= 0.3 nH. The wire and C1 became the ladder's first series
  resonator (C1 1.40 pF, 4.25 GHz). Figures in spice/lna.spice's header.
- Attempts: (1) on a variant with the LNA sharing two VDD pads with the macro: 489
  evaluations, lowest-corner pulse_gain_db 26.63 dB; (2) from its end on the final network
  (the LNA on its own pad): stopped at its 17th evaluation when an operating point failed
  (notes/lna-package-operating-point.md), and its rerun made no progress in 123 evaluations,
  as the simplex, started by scipy at 5 % of each logarithm (a factor of 2.7 to 3.9 in each
  value), searched far from the optimum; (3) over the logarithms relative to the start, with
  a simplex of 6 %: 300 evaluations, 26.57 dB, the values taken. The search ended on
  Ls >= 0.3 nH and S11 <= -10.5 dB at typ each time.
