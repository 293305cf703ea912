# A small C_int left much of the charge on the parasitics

- What failed: int_weight at typical (2026-12-20, C_int 250 fF a side): kept 0.50 to 0.58
  of a test charge on the cap_cmim, the plan's 100 to 300 fF.
- Cause: xp/xn carry about 0.13 pF of their own (the cascode's drain, the sinks, the
  switches, wiring), which keeps its share when the integration switch opens; the
  comparator's input and threshold capacitor and the dump switches add about 0.12 pF on
  vip/vin. Against 250 fF the capacitor itself holds only about half of what arrives.
- Fix: C_int 600 fF a side (20 x 20 um cap_cmim), and the kept fraction counted on the
  integration node at the latch (the cap_cmim with what sits in parallel with it on vip/vin,
  measured in the bench by a reference charge); the cap_cmim's own share is printed beside
  it (kept_ci_min). The larger C_int lowers the comparator's share of the window's noise in
  volts but not in charge: its input noise, 0.36 to 0.42 mV, is 0.22 to 0.28 fC on 0.6 pF
  (bbnoise), inside the 0.5 fC budget with the squarer's and the integrator's.
