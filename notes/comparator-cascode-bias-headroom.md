# Comparator: preamp gain under 5 at 0.8 V common mode

What failed: a current-steering cut with an 8/0.3 um nMOS pair, 8 um cascodes and 10 kohm
loads gave a preamp gain of 4.05 at 0.8 V, slow_hot, and 4.27 at fast_hot (gain at 1 MHz
of a scratch .noise deck of the cell alone, 2026-12-21), against 5.

Cause: at 0.8 V the nMOS pair works alone and the gain is its gm times the loads. The
loads' drop is capped by headroom at slow_hot: the tail sits at 0.31 V, the pair and its
cascode need about 0.3 V, and the cascode gate vcn (which follows the tail) was at
1.00 V, its pMOS source from vdd (1.08 V) already in triode. With the drop fixed, only
the pair's gm/I could raise the gain, and the 8/0.3 um pair ran at 11.9 /V (38 uA). At
fast_hot the loads are 10 % lower (res bcs).

Fix: the nMOS pair 14/0.2 um (gm/I 16 /V at 38 uA), cascodes 16 um (weak inversion, vcn
0.96 V), loads 11 kohm (0.45 V of drop at 40 uA a side, op at 0.61 V). The pair still sits
at the edge of saturation there (Vds 0.115 V, operating point, 0.8 V, slow_hot). Preamp
gain at 0.8 V: 5.85 (slow_hot), 5.64 (fast_hot) (preamp_gain_cm80, signoff sim
cmp_block, 2026-12-21).
