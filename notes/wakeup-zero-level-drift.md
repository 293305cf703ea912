# The zero-level still moved by 20 LSB at the first calibration decision

- What failed: the first rx run at typical ended its search at code 46 (2026-12-20); a deck
  with the code frozen at 32 and CAL high (blocks as in autir_rx, no noise) showed the
  zero-level at 55 fC 60 ns after EN, 3 fC at the first search decision (EN + 120 ns) and
  0.15 fC at 300 ns: the search trimmed a transient (design review R7).
- Cause: the squarer's gate biases. The LNA's output sq_in falls by 0.3 V as its bias wakes;
  through the 400 fF coupling capacitors that step reached the driven gates (g1, g3) but not
  the idle ones (g2, g4, on 1 pF), and all of them recovered through 40 kOhm (16 and 40 ns).
  The upper quad was unbalanced for tens of ns.
- Fix: 10 kOhm gate resistors and 400 fF on the idle gates too, so that all four gates settle
  together in 4 ns: the same deck gives 0.5604 fC at the first decision and 0.5598 fC from
  200 ns on (0.0004 fC, against a quarter LSB of 0.14 fC). The same runs gave the trim DAC's
  LSB at the integration capacitor: 0.15 fC for 1 uA, so the unit current went from 0.25 to
  1 uA (LSB 0.56 fC).
