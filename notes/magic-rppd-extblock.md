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
