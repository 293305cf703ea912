# Comparator: the SR latch had a symmetric operating point in power-down

What failed: the power-down bench's operating point (whole macro, EN low) put the
comparator's SR latch at q = qb = 0.66 V and cmp at 1.0 V at fast_hot (0.61 V at
typical): 127.6 uA from VDD at fast_hot, 38.4 uA at typical, until the transient left
that state about 2 ns later; cmp was undefined at wake-up.
Cause: in power-down the StrongARM latch rests precharged, so both SR inputs are
inactive and the NOR pair is two cross-coupled inverters with a symmetric DC solution,
which the operating point's gmin stepping found.
Fix: an nMOS (0.5/0.13 um) from q to vss, gated by pdx, stronger than the q-side pMOS
stack: in power-down q = 0, qb = vdd, cmp = 0 is the only operating point, and the NOR
pair draws nothing once there. Its drain load is copied on qb by an always-off nMOS.
Result: operating point of the cell alone, nb_cmp at 0 V, clk and dump low (scratch
deck, vip = vin at 0, 0.6 and 1.2 V): cmp = 0 and 7.6 nA (typical), 0.13 nA
(slow_cold), 0.35 uA (fast_hot). signoff sim pd --corner fast_hot (2026-12-20):
operating point 1.51 uA with q = 0, cmp = 0; idd_ua 1.553 (1.54 before).
Note: with clk stopped low, the latch evaluates once when nb_cmp's current returns
(clkb rises as pdx falls), so cmp holds 0 until that first evaluation, not until the
first CLK fall.
