# Comparator: gain under 5 at the ends of the common-mode range (fixed)

What failed: with the block bench's common modes carried down to 0.35 V (the rebuilt
integrator may sit at 0.35 to 0.8 V), the previous cell's preamp gain was 4.93 at 0.35 V
slow_cold, and 4.66 and 3.99 at 0.7 and 0.8 V slow_hot, against the architecture's 5
(preamp_gain_cmNN, the block bench's deck run by hand on the previous cell, 2026-12-20).
Decisions were right there except where the saturation memory struck.

Cause: resistor loads set gain = (gm/I) x (drop across the load). At 0.8 V only the nMOS
pair conducts, its tail rides at about 0.4 V, and the loads' drop left the pair 0.35 V of
Vds at 10 uA a side: its gm/gds near 13 took a third of the gain. At 0.35 V only the pMOS
pair conducts, at 10 uA a side. More current or larger loads would have pushed the
outputs down, most in the middle of the range, where both pairs add their currents.

Fix: tails of 44 uA (nMOS) and 30 uA (pMOS), loads of 32 kohm, and a common-mode sense
pair on the nMOS tail (one 1.5 um device on each input, drains joined) whose current a
pMOS mirror feeds into both outputs: that share of the nMOS pair's current no longer drops
across the loads, and only while the nMOS pair conducts. The outputs stay at 0.60 to
0.82 V over the range and the corners (operating point). Tried on the way: wider or longer
input devices (more gain at slow_hot, 0.8 V, but up to 35 fF more on each integrator node
through the gate-drain overlap times the gain, and a slower output node that brought the
memory back to 0.12 mV); a fixed pMOS current into the outputs (it squeezed its own
source at 0.35 V, where the outputs sit high).

Result (signoff sim cmp_block, 2026-12-20): preamp gain 5.46 to 8.29 (slow_cold),
5.35 to 6.96 (slow_hot), 6.69 to 8.29 (typ), 6.87 to 7.61 (fast_hot) over 0.35 to 0.8 V;
cm_failures 0 at every corner; idd_ua 96.7, 109.0, 141.2, 166.8 (was 45 to 89);
node_cap_ff 222 to 227 (was 213 to 218); kickback_fc at most 0.011; idd_pd_na 383 at
fast_hot (was 351). Preamp input offset over 30 mismatch draws at typical, 0.6 V (scratch
DC deck, kit mismatch models): sigma 4.2 mV (3.8 mV before).
