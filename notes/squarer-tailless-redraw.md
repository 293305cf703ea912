# The tailless squarer's redraw: one DRC failure

- What failed: `signoff run signoff/squarer.toml --only drc,lvs,pex` on the first redraw of
  layout/squarer.tcl for the squarer without a tail (2026-12-21), the kit's KLayout deck:
  M3.a, M3.b and M3.d, two places each, at the pair row's d1 straps (a Metal3 strap
  0.1 um wide). LVS matched at once.
- Cause: the pair row is now D 1 2 B 2 1 D (MBT, the pair's replica, at its centre), seven
  units at 1.7 um, so each XM1 unit sits right under its d1 riser; the strap was still drawn
  from the riser's edge to the unit's outer edge, as when the unit lay beside the riser.
- Fix: each d1 strap spans the riser and the unit, 0.35 um beyond both. The same run after
  the fix: DRC clean, LVS matched (16 devices, 6 ports).
- What the redraw gives (extracted, 2026-12-21): 3078.7 um2 (67.2 x 45.8 um; the cap block
  sets the height, the pair row sits 8 um above the rail); wiring 113.9 fF, d1 18.7 fF and
  d2 17.1 fF in all (28 and 27 fF in the tailed draw, whose tail node s sat beside them),
  g1 to g4 14.0 to 17.0 fF, sq_in 8.0 fF. The squarer's input reads 89.3 fF at 4 GHz with
  176 to 259 uS over the band (merged fingers, typ, scratch AC run). The squarer's row:
  74.5 / 103.0 / 42.3 / 43.3 fC (typ, slow_cold, slow_hot, fast_hot; signoff run
  signoff/squarer.toml, the retuned ladder, 2026-12-21), against at least 10 fC.
