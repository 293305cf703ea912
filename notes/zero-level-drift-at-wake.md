# The zero-level still moves by 18 LSB at the first search decision

- What failed: review run review_r7_frozen at typical (benches/review/r7_frozen.sp,
  2026-12-20): with the code frozen at 32 and CAL high, the zero-level in the first search
  window (cycle from 120 ns, EN at 7 ns) is 2.94 fC against 0.142 fC at 2 us, with one LSB
  0.157 fC: drift_first_lsb = 17.9, against 1/4 LSB (design review R7). It peaks at 55 fC
  at 60 ns and decays with about 23 ns, then 35 ns; it is within 1/4 LSB only from the
  last search window (cycle from 240 ns: 0.24 LSB).
- Cause: the squarer's gate bias. After EN, g2/g4 (about 1 pF to VSS) settle more slowly
  than g1/g3 (coupled to sq_in): in the run without the LNA, at 120 ns g1 0.698 V, g2 0.644 V, g3 0.759 V, g4 0.696 V,
  against about 0.721 and 0.789 V settled, so the quad is unbalanced for some 150 ns.
  Scratch runs of the same frozen deck (build/, 2026-12-20) with ideal bias currents
  switched by EN gave 2.18 fC at 120 ns with the LNA and 1.93 fC without it (sq_in held at
  0.6 V), against 2.94 fC with the bias block: neither the bias block nor the LNA is the
  main part.
- Fix (open, the squarer's owner): settle the zero-level within the 10-cycle bias wait,
  with equal time constants on the squarer's four gates, or a fast-settling switch across
  their bias resistors for the first cycles after EN. A longer wait does not fit: about
  4 more time constants (some 120 ns) put VALID beyond the 300 ns row.
- Rerun (review_r7_frozen at typical, later the same day, with the squarer's gate bias
  resistors at 3.1 um and g2/g4 capacitors at 16 um, and the trim DAC with half cells):
  the zero-level is within 0.003 LSB of its final value from 60 ns on; drift_first_lsb
  0.0003 (one LSB 0.669 fC). Closed at typical; the other corners not run.
