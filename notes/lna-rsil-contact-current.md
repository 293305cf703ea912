# The LNA's load resistor carried twice its contacts' current

- What failed: drawing RL (rsil 4 x 24.2 um, 44.5 ohm) with the kit's Magic generator
  (layout/lna_core.tcl, 2026-12-20): each end has one row of 11 contacts. The whole LNA
  current passes RL (5.1 mA at typ, 5.9 mA at fast_hot, lna bench), and a contact carries
  0.3 mA at most (SG13G2 process specification, current densities; rsil's current is
  limited by its contacts there): 3.3 mA a head.
- Cause: the first cut sized RL's width for the body's current, not for its heads.
- Fix: RL drawn 8 um wide (23 contacts a head: 6.9 mA) and, as one 8 um strip would be
  49.6 um long, as two strips of 8 x 24.2 um in series joined at their bottom heads (net
  rlm; spice/lna_core.spice XRL1, XRL2): 44.55 ohm against 44.49. Via1 (19 a head at
  0.4 mA) and the M3 + M4 straps over the heads carry the same current.
