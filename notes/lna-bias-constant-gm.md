# A constant-gm LNA bias does not hold the LNA's gain hot

- What failed: the aim of design review F6 and G3, the LNA's lowest in-band gain at
  slow_hot and fast_hot within about 0.5 dB of typical's, by its bias alone. No bias
  current reaches it. Scratch sweeps of the current into nb_lna (ideal source, the lna
  bench's circuit otherwise, 2026-12-20), gain_min_db at 80 / 100 / 120 / 140 uA:
  typ 25.37 / 26.15 / 26.20 / 25.96, slow_cold 25.40 / 26.23 / 26.83 / 27.18,
  slow_hot 24.28 / 24.67 / 24.56 / 24.01, fast_hot 24.76 / 24.51 / 23.75 / 22.50.
  The best each corner can have is typ 26.21 (110 to 115 uA), slow_cold 27.18 (140 uA),
  slow_hot 24.68 (105 uA) and fast_hot 24.76 (80 uA): slow_hot stays 1.5 dB under
  typical whatever the current.
- Constant gm and PTAT make it worse. The replica current that holds M1's gm at typical's
  56.5 mS (found per corner in scratch operating points) is 104 uA at slow_cold, 126 at
  slow_hot and 96 at fast_hot, giving 26.37, 24.44 and 24.59 dB: the lowest corner falls
  from 24.51 to 24.44 dB. A real beta multiplier sets gm to ratio / R, and the slow
  corners take rppd's wcs (+10 %) and the fast one bcs (-10 %): 90, 104 and 114 uA,
  25.84, 24.68 and 24.01 dB. A PTAT current (100 uA at 25 C, 120 uA at
  85 C) gives 24.56 at slow_hot and 23.75 at fast_hot.
- Cause: the hot loss is not in M1's gm. At a fixed 100 uA, M1's gm is 56.5 mS at typ,
  55.2 at slow_cold, 49.7 at slow_hot and 57.7 at fast_hot, yet fast_hot has the lowest
  gain. Heating one group of lna_core's devices by 60 K at typical (the kit's trise,
  scratch runs) costs: M1 and MB 0.32 dB, the cascode M2 0.62 dB, the load RL (rsil,
  +3100 ppm/K) with RB 0.66 dB, the squarer 0.02 dB; all together 1.49 dB, the whole of
  the typical to slow_hot loss. More current helps only at the low band edge: above the
  best current the larger Cgs tilts the band and the 5 GHz edge falls, and the input's
  real part gm Ls / Cgs rises past the ladder's match (S11 at fast_hot -8.6 dB at 170 uA).
- A fixed replica current was not the best either: MB's drain sits at its gate while M1's
  sits under the cascode (0.32 to 0.65 V), so 100 uA into MB gave M1 4.2 mA at slow_cold
  and 6.2 mA at fast_hot. In M1's current the best points are 5.7 mA (typ), 6.1
  (slow_cold), 4.8 (slow_hot) and 5.0 (fast_hot); one M1 current of 5.1 to 5.3 mA lies
  within 0.1 dB of the best at typ, slow_hot and fast_hot, and slow_cold, which keeps
  rising to 6.1 mA, still gains 0.7 dB over the mirror there.
- Fix in the bias block: a replica loop that holds M1's current at 5.2 mA from IREF
  (spice/bias.spice). lna and noise benches, four corners, 2026-12-20, before (the
  mirror) and after: gain_min_db 26.11 / 25.90 / 24.60 / 24.32 -> 26.11 / 26.58 / 24.62
  / 24.66 (typ, slow_cold, slow_hot, fast_hot), the LNA's current 5.12 / 4.18 / 4.35 /
  6.20 -> 5.20 / 5.00 / 5.08 / 5.37 mA. rx at slow_hot and fast_hot (2026-12-20) against
  the README's CI run: q10_fc 2.89 -> 2.98 and 3.92 -> 4.04 fC, power_mw 5.81 -> 6.74 and
  9.74 -> 8.79, no bit errors, t_valid_ns 253.9 and 253.8.
- Still open, outside the bias: the 1.5 dB from typical to the hot corners lives in
  lna_core's load and cascode. Scratch what-ifs at slow_hot: RL held at 25 C gives
  25.43 dB at 115 uA, RL and M2 held 25.77 dB; at fast_hot 25.39 and 26.12 dB. RL in
  rppd (+170 ppm/K) of the same value lowers typical to 25.82 dB and lifts slow_hot to
  25.17 dB (ladder not re-tuned). Those are lna_core's and the ladder's changes.
