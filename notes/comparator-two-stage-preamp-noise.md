# Comparator: a two-stage preamp still made a third of its noise outside the input pairs

What failed: a first low-noise cut with a complementary first stage on resistor loads
of its own (the nMOS half to vdd, the pMOS half to vss, cascoded) and a second stage that
summed the two halves into the latch (an nMOS pair and a pMOS pair with a fold) gave
294 uV at 0.42 V, slow_hot, and 375 to 450 uV at 0.35 V at the slow corners (scratch
.noise deck of the cell alone, 2026-12-21), against 250 uV.

Cause: each half's loads make 4kT/R of noise at the second stage's input whether or not
that half carries signal: at 0.42 V, slow_hot, where the nMOS half carries little, its
loads made 14 % of the total; and the second stage, with its fold and loads, made 32 %
through a first-stage gain of only 3 to 5.

Fix: one set of loads for both halves (current steering: the pMOS half drives an nMOS
pair on the nMOS pair's tail, see the cell's file). An idle half then carries no current
and has no path to the output.
