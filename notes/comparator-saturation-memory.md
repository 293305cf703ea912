# Comparator: after a saturated window, a -1 mV window read '1' (fixed)

What failed: comparator block bench, slow_cold, input common mode 0.7 V: the -1 mV window
that follows a window with vip pulled to the rail read '1' (decisions_ok_cm70 = 0), and
the -1 mV window after vin at the rail, at 0.8 V, took 1.995 ns to resolve against the
1.5 ns of the architecture (signoff sim cmp_block --corner slow_cold, previous cell,
2026-12-20). Typical passed. The same windows moved by 0.70 mV (0.7 V) and 0.38 mV
(0.8 V) at slow_cold and 0.50 mV at slow_hot, 0.8 V, where that corner's 0.8 V case also
failed (memory_mv, the block bench's deck and stimulus run by hand on the previous cell).

Cause: the fold mirrors' diode nodes fa and fb ran out of current. The pMOS pair's
currents reach the outputs through nMOS diodes (XMD1/XMD2) that carried nothing else.
With an input at a rail one pMOS device is cut off and its diode falls toward vss; and at
0.7 to 0.8 V input common mode at the slow corners the pMOS pair is idle anyway (its tail
in triode), leaving both diodes at 0.17 uA (0.7 V) and 5 nA (0.8 V), slow_cold. A diode
node at such currents recovers in nanoseconds: 3.8 ns into the dump fa - fb was still 21
to 78 mV, which XMF1/XMF2 turned into 8 to 9 mV on op - om, and the fold node's own swing
reached vip through the pMOS pair's gate-drain overlap once the reset opened. Read from
the waveforms of the block bench's stimulus at slow_cold, 0.7 V (fa, fb, op, om, tn, tp).

Fix: a keep-alive current of 5 uA from vdd into each fold diode (XMKA/XMKB, mirrored from
the pMOS bias), so that no fold node drops below 5 uA; its copy in the outputs is returned
by pMOS sources. 3.8 ns into the dump fa - fb is then 0.05 mV and op - om under 1 mV.
The same change carried the common-mode range to 0.35 V with the preamp's gain at least
5 everywhere (note: "Comparator: gain under 5 at the ends of the common-mode range"),
whose sense mirror got a keep-alive of its own for the same reason.

Result (signoff sim cmp_block, 2026-12-20, every input common mode 0.35 to 0.8 V):
memory_mv 0.034 (slow_cold, at 0.35 V; 0.010 at 0.7 V), 0.026 (slow_hot), 0.016 (typ),
0.009 mV (fast_hot); every window of run A decides right at every common mode and corner
(cm_failures 0); t_resolve_max_ns 1.18 at slow_cold (was 1.995).
