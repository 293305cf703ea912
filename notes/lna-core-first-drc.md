# lna_core's first DRC run: three kinds of violation

- What failed: `signoff run signoff/lna_core.toml --only drc` on the first draw of
  layout/lna_core.tcl (2026-12-20), the kit's KLayout deck:
  EXTB.c (EXTBlock space to pSD >= 0.31 um), 8 places, all on the two rsil strips of RL;
  M2.d (Metal2 area >= 0.144 um2) at MB's bottom gate pad; M2.a (Metal2 width >= 0.2 um)
  on the nb_lna wire from RB to MB.
- Cause: the kit's Magic rsil generator puts its pSD tap ring (guard 1, the default) about
  0.1 um from the EXTBlock it draws around the resistor; a one-finger device's gate pad is
  0.2 x 0.29 um of Metal2; the nb_lna wire was drawn 0.19 um high.
- Fix: RL's strips drawn without the tap ring (guard 0; the substrate rail under the row
  ties the substrate, and Rsil.d's 0.18 um from pSD to the poly holds); MB's bottom gate
  pad grown to 0.2 x 0.795 um; the nb_lna wire as high as RB's head (0.37 um). The same
  run after the fix: DRC clean.
