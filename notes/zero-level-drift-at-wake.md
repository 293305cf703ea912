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
- Fix: 10 kOhm gate resistors and 400 fF on the idle gates too (spice/squarer.spice), so
  that all four gates settle together in 4 ns. A scratch deck with the same blocks, code
  frozen at 32 and no noise (typical, 2026-12-20) then gave 0.5604 fC at the first search
  decision and 0.5598 fC from 200 ns on: 0.0004 fC, against a quarter LSB (0.16 fC at the
  present 0.645 fC LSB). The review run review_r7_frozen gives the figure on the present
  design (doc/review.md, R7).
