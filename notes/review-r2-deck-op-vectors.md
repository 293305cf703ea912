# The review R2 deck lost its operating-point figures

- What failed: the first two runs of the review_r2 bench at typical (2026-12-20) stopped
  with ngspice errors: `v(iop)` was missing after the first operating point, and the
  derived figures found no vectors after the transient.
- Cause: a `.save v(vip) v(vin)` line in the netlist also restricts what an `op` keeps;
  and each analysis makes a new plot, so vectors of an earlier operating point are not
  visible after the next one.
- Fix: `save` inside .control just before the transient; each operating-point value is
  carried to the end in a variable (`set x = "$&vec"`) and used as `$x`.
