# Magic's GDS of an rppd resistor has no EXTBlock, so LVS finds no RB

- What failed: the GDS that Magic writes for RB (rppd 0.5 x 5.5 um, the kit's generator)
  holds SalBlock, pSD and PolyRes (128/0) but no EXTBlock (111/0); signoff's LVS reads such
  a resistor as no device (and the kit's rule Rppd.d asks EXTBlock around its poly by
  0.18 um). The kit's DRC deck did not flag the missing layer.
- Cause: the kit's Magic output rules write EXTBlock for rsil but not for rppd (rhigh too,
  per `signoff help drawn`). Magic writes the resistor's body as PolyRes and only its two
  contact heads as GatPoly.
- Fix: layout/extblock.py, run by `make layout` after Magic, adds EXTBlock over the body
  and heads of each resistor that has none, grown 0.18 um. LVS then matches RB (rppd
  l=5.5u w=0.5u); DRC stays clean (the rppd's own pSD encloses the new EXTBlock).

## rhigh (the squarer's gate resistors, 2026-12-20)

- What failed: the same for rhigh, and more: Magic's GDS of an rhigh (layout/squarer.tcl,
  RL1, RL2, RU3, RU4) has pSD but neither EXTBlock nor nSD (7/0); the kit's Magic input
  rules read an rhigh only where PolyRes lies under EXTBlock, SalBlock, pSD and nSD together.
- Fix: layout/extblock.py also copies the pSD of each cell that the generator named rhigh_*
  to nSD, as the kit's KLayout PCell draws both over the resistor. LVS matches the four
  (rhigh l=3.1u w=0.5u); DRC stays clean.
