# The baseband .noise found a wrong operating point with the window open

- What failed: the first bbnoise deck put GATE high (window open) for its operating point:
  the loads' held gates then have no DC path but the off auto-zero switches, and settled at
  0.86 V instead of the diode voltage, with iop/ion at 0.33 V (2026-12-20).
- Cause: a held gate is a floating node at DC.
- Fix: the operating point is taken in the auto-zero state (gate low), where the diode
  connection sets it; for the window's noise, dump high ties vip/vin to iop/ion and ideal
  sources hold them at that diode voltage, so each load's gate and drain are held as in the
  window. The load's gm for the sampled noise comes from a 1 mV step of that voltage.
