# Integrator keeps under half of the squarer's charge

- What failed: block runs of squarer and integrator at typical (scratch decks, 2026-12-20):
  a 100 mV monocycle straight into sq_in gives 11 to 12 fC of differential charge into ideal
  sources at iop/ion, but only about 2 fC (13.7 mV on 150 fF) at vip - vin at the latch
  with the pulse centred in the 1 ns window.
- Cause: two losses. (1) The output conductance at iop/ion (upper quad at L = 0.13 um,
  about 0.2 mS each, plus the loads) drains the differential charge during the window with
  a time constant near 1 ns. (2) iop/ion carry about 100 to 120 fF of their own (drains,
  switches, wiring); their share of the charge is lost when the window switch opens.
  Longer upper devices (L = 0.26 um) fell into triode at the 0.55 to 0.57 V that the
  diode-connected loads leave at iop/ion, and lost more. A 1.5 mA squarer gained nothing.
- Fix (first cut, partial): the bench aligns GATE so that the pulse reaches the squarer late
  in the window (RFIN pulse centre 2.05 ns after the CLK rise for a 1.5 to 2.5 ns GATE):
  with the LNA, a 10 mV pulse then left 9 fC on the integration capacitor at typical in a
  scratch deck of LNA, squarer and integrator alone. In the whole receiver (comparator's
  input and threshold capacitors on vip/vin) the CI run's rx gives q10_fc 5.96 fC at
  typical, 5.08 at slow_cold, 3.92 at fast_hot and 2.89 at slow_hot, against the window
  budget's 6 fC at every corner: the budget misses, at typical too (row window_q10, in
  signoff/pending). Every bit still reads right at every corner, at slow_hot by 0.12 fC.
- Still open for the second cut: more headroom or a cascode at iop/ion (the 1.08 V corners
  need it anyway, see design review R4 in doc/review.md), a smaller iop/ion capacitance, and
  VTH fixed from the corner data.
