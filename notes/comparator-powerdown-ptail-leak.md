# Comparator: the wide pMOS tail leaked 1.3 uA in power-down (fixed)

What failed: with the low-noise preamp's 56/0.5 um pMOS tail the block bench's
power-down current was 1339 nA at fast_hot (idd_pd_na, signoff sim cmp_block, 2026-12-21)
against 383 nA for the previous cell.

Cause: in power-down nothing drives pb; left to the diode XMPB it sat 0.16 V under vdd
(1.159 V at 1.32 V, scratch operating point of the cell with nb_cmp at vss), and the
tail, 14 times wider than the diode, leaked through the pMOS pair, its loads and the vr
diode to vss.

Fix: pb is pulled to vdd by a pMOS gated by pdxb (an inverter on the power-down
detector's pdx), which is off while the cell is biased. Power-down current 323 nA at
fast_hot (signoff sim cmp_block, 2026-12-21); cmp is still held at 0.
