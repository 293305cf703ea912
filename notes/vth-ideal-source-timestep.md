# An ideal VTH source stopped the transient on the package

- What failed: with the macro on its package (every pad through 1 nH and 0.2 ohm), rx at
  fast_hot stopped at 622.6 ns ("Timestep too small ... trouble with node vth#branch") and
  wake at fast_hot at 252.6 ns, just after CAL's fall (signoff sim, 2026-12-21). On an
  ideal supply both ran through. VTH came from an ideal source on the board's ground; the
  threshold's transmission gates and plate switch connect that source, through a few
  hundred ohm, to nodes that now move with the macro's VSS.
- Tried: the source referred to the macro's VSS pad, as the pin is defined (architecture,
  Macro ports): wake at fast_hot then ran through (scratch copy of its deck), but rx at
  fast_hot stopped the same way at 622.6 ns.
- Fix: the benches drive VTH through a 1 kOhm source resistance from a source referred to
  VSS, as a real reference (a DAC or buffer) would. The plate's 30 fF charges through it
  in about 30 ps against the 3 ns of the dump, so the threshold's charge is unchanged: rx
  at fast_hot ran through with 1 kOhm and with 50 ohm (scratch copies of its deck,
  2026-12-21), q_th_fc 9.80 and 9.82 fC, 0 errors in both. What source resistance the pin
  allows is the datasheet's to state (design review H4, listed as review-vth-drive).
- Later: rx at typ and slow_hot stopped the same way in the next CI run, with the source
  resistance in place; that cause was the RF source's coinciding time points
  (notes/rx-pwl-points-on-the-package.md). The rx stop at fast_hot above fell inside a
  pulse's noise span too, so it may have been the same; wake, which sends no pulse, was
  mended by the VSS reference alone.
