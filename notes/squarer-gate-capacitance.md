# Longer squarer devices lost half the conversion in the coupling capacitors

- What failed: a block run of the LNA (schematic, first ladder) and squarer, outputs held
  at 0.85 V (scratch, 2026-12-20): a 10 mV pulse gave 19 fC of differential charge at
  typical and 10 fC at slow_hot with the lower pair at 64 um / 0.26 um and the quad at
  32 um / 0.26 um, against 35 and 22 fC with 0.13 um devices; a quad at 0.5 um gave 6 fC.
- Cause: each driven gate sits behind a 400 fF coupling capacitor; 0.26 um devices of the
  same current density have twice the gate capacitance, about 150 fF a port, so only about
  0.7 of sq_in reaches each gate and the product of the two ports falls to half.
- Fix: the lower pair and the quad at L = 0.13 um (32 um and 24 um); the longer channel was
  for output resistance, which the folded cascode's low input impedance makes less
  important. The block run gave 38 fC at typical and 24 fC at slow_hot.
