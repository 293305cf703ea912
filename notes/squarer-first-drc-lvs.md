# The squarer's first draws: DRC and LVS failures

- What failed: `signoff run signoff/squarer.toml --only drc,lvs,pex` on the first draws of
  layout/squarer.tcl (2026-12-20), the kit's KLayout deck:
  M2.b (Metal2 space or notch >= 0.21 um), 48 places, where each gate stub met its unit's
  gate bar; M2.d (Metal2 area >= 0.144 um2), 25 places: the resistors' heads and the tail's
  unused bottom gate pads. Later, LVS: 11 devices in the layout against 8 in the schematic
  and 16 nets against 15, after the d1 straps had been split.
- Cause: the generator's two-finger gate bar is not a rectangle: between its two Via1
  pads it is 0.09 um lower at each side, and a 0.30 um stub left a 0.005 um notch there; a
  resistor head or a single finger's gate pad is under 0.144 um2 of Metal2 unless a wire
  grows it. LVS: d1 was drawn as two straps, one each side of d2's, each with its own riser,
  and nothing joined the two, so d1 was two nets.
- Fix: the stubs 0.31 um wide (they fill the notch), each head and unused pad grown to the
  minimum area; the two d1 risers joined on Metal4 across the middle of the pair row, below
  the end of d2's riser. The same run after the fixes: DRC clean, LVS matched.
