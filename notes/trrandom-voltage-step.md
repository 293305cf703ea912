# A trrandom voltage source in series with the RF source stopped the transient

- What failed: rx at typical stopped at 0.1 ns with 'Timestep too small ... trouble with
  node "vth#branch"' (2026-12-20).
- Cause: trrandom's voltage steps every 25 ps have no rise time; in series with the 50 ohm
  source they are true discontinuities.
- Fix: the source's noise is a Norton current (trrandom current of 0.19 mV / 50 ohm into
  RFIN): a current step into a node with capacitance makes no voltage step.
