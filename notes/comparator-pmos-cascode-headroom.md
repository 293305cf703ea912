# Comparator: a cascode on the pMOS pair left it in triode and doubled its noise

What failed: the first current-steering cut cascoded the pMOS pair (to keep its
overlap from being multiplied by its gain) and gave 380 uV at 0.35 V, fast_hot, and
362 uV at slow_hot (scratch .noise deck of the cell alone, 2026-12-21). The pMOS pair's
input-referred density was about 20 nV/rtHz where its gm (0.23 mS) should have given
about 11.

Cause: the pMOS pair's outputs p1a/p1b must sit a Vgs of the steering pair plus the
tail's saturation voltage above vss (0.5 to 0.6 V), and its tail sits only a pMOS Vgs
above the input (0.75 to 0.9 V at 0.35 V). Between them the pair and its cascode had
0.29 V at fast_hot, where each needed about 0.2 V: the pair ran in triode (Vds 0.12 V
against a saturation voltage of 0.21 V), with less gm and more channel noise.

Fix: no pMOS cascode. p1a/p1b sit on resistors to vr, a diode matched to the steering
pair, so their level follows that pair's Vgs at every corner; the pMOS pair keeps 0.14
to 0.3 V of margin at 0.35 to 0.43 V. Its overlap times its gain (about 2.8) is returned
by a capacitor from each input to the opposite drain (neutralisation): the node
capacitance at the receiver's common mode is within 10 to 15 fF of the old cell's.
