# The threshold needed about 1 V of VTH

- What failed: rx at typical with the comparator's 10 fF threshold capacitors
  (2026-12-20): VTH 0.6 V gave only about 2 fC of threshold charge at the integration
  capacitor (q_th_fc 1.98, residual included), so the 3 to 4 fC the window budget wants
  needed about 1 V, near the 1.08 V supply of the slow corners.
- Cause: the injected charge shares with iop/ion's own capacitance when the window opens,
  so about a third of C_th x VTH reaches the integration capacitor.
- Fix: 30 fF threshold capacitors (and their vin dummy); rx at typical then gave 2.7 fC at
  0.33 V, and VTH is 0.38 V in rx and mc (2.6 fC with the residual in the CI run). One VTH
  for every corner is fixed in the second cut (signoff/pending, vth-fixed).
