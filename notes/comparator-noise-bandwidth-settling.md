# Comparator: noise met by bandwidth alone left a late window out of the decision

What failed: a low-noise cut with 13 kohm loads and a 2.5 um differential capacitor across
the outputs read 175 to 220 uV at bbnoise's common mode (scratch .noise deck of the cell
alone, 2026-12-21), but a 2 mV step at its input was still 12 % short at op - om 1.5 ns
later at slow_cold and slow_hot, 0.43 V, where the previous cell was 4.1 to 4.9 % short
(scratch step transient of the cell alone, same date). A pulse at the centre of the
architecture's latest gate (3 to 4 ns) comes 1.5 ns before the CLK fall: that much of it
would have been missing from the decision.

Cause: about half of the noise gain came from the output pole, not from the input pairs.
The noise in bbnoise is integrated up to 100 GHz over the gain at 1 MHz, so a slower
output always reads quieter.

Fix: the block bench now prints settle_pct_cmNN, how far op - om still is from its
value at the latch 1 ns after the window's end, and the output capacitor is sized so that
its largest value over the common modes is no worse than the previous cell's at each
corner (settle_pct_max); the noise had to come from the input pairs' gm and from the
other devices' share, which is what the cell does now.
