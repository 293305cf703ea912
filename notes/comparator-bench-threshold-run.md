# Comparator block bench: the threshold run still assumed a 10 fF C_th (fixed)

What failed: the block bench's run B printed th_ok = 0 at every corner (signoff sim
cmp_block, previous cell, 2026-12-20), while q_th_per_v_fc read 25 to 31 fC/V.
Cause: its windows of 1.5 and 0.5 times the threshold charge were sized for the first
cut's 10 fF threshold capacitor (3 fC at 0.3 V); at 30 fF (note: "The threshold needed
about 1 V of VTH") 0.3 V sets about 9 fC, so the "1.5 times" window carried half of it.
Fix: a = 6.75 and 2.25 uA (13.5 and 4.5 fC, 1.5 and 0.5 times 9 fC). th_ok = 1 at every
corner since (signoff sim cmp_block, 2026-12-20); the threshold circuit is unchanged.
