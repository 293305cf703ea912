# Squarer without a tail swung the integrator nodes at 4 GHz

- What failed: the first squarer had its lower devices' sources at VSS (one device less of
  headroom). Driven single-ended, the driven lower device's linear current (about 0.27 mA a
  side at 100 mV) reached iop and ion as a common-mode 4 GHz current and swung both nodes by
  about 0.1 V during the pulse (scratch block run at typical, 2026-12-20).
- Cause: without a tail the two lower devices' currents don't sum to a constant, so the
  single-ended drive leaves a common-mode term.
- Fix: a tail (40 um / 0.13 um at about 0.1 V of Vds, biased from the same 50 uA chain) keeps
  the lower pair's sum constant. The conversion stayed the same (10.8 fC into ideal loads
  for 100 mV); the charge lost in the integrator had another cause (see the note on the
  integrator's charge loss).
