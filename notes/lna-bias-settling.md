# LNA gate bias settled too slowly for the wake-up wait

- What failed: first cut of lna_core (gate coupling capacitor CC 2.4 pF, bias resistor RB
  5.3 kOhm): after a 100 uA step into nb_lna (scratch transient, typ), the LNA current took
  110 ns to settle within 1 %, against a 10-cycle (100 ns) bias wait before calibration (R7).
- Cause: L2 of the ladder holds CC's far plate at 0 V, so the gate charges CC + Cgs
  (2.7 pF) through RB plus the replica's 1/gm: a 17 ns time constant, slower still from off.
- Fix: CC 1.2 pF and RB 3.0 kOhm, ladder re-tuned at four corners (gain_min 26.2 dB,
  S11 -12.5 dB, NF 2.05 dB at typ). Same transient: 1 % in 42 ns, 0.1 % in 59 ns, sq_in
  within 1 mV in 50 ns after the step. RB's noise costs about 0.13 dB of NF.
