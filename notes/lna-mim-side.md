# The LNA's decoupling capacitor was wider than a MIM the kit's generator draws

- What failed: CDEC, one cap_cmim of 36.5 x 36.5 um in the first cut's spice/lna_core.spice,
  can't be drawn by the kit's Magic generator, which bounds a MIM's side at 30 um
  (cap_cmim wmax, lmax); a wider Metal5 bottom plate would also need slits (the kit's rule
  Slt.c: Metal5 wider than 30 um).
- Fix: CDEC drawn as two cap_cmim of 25.8 x 25.8 um (m=2, the same 1332 um2, 2 pF).
  C1 of the ladder (spice/lna.spice, 35.4 um) is outside the drawn core; it meets the same
  bound if it is ever drawn.
