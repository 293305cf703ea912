# Comparator: after a saturated window, a -1 mV window read '1' (open)

What failed: comparator block bench, slow_cold, input common mode 0.7 V: the -1 mV window
that follows a window with vip pulled to the rail read '1'. Typical passes at every
common mode.
Cause seen: 3.8 ns into the dump, the preamp's outputs still hold about 8 mV of
difference with vip = vin; its decay, coupled back through the input pair's gate-drain
capacitance once the reset opens, moves vip - vin by about +0.4 mV.
Status: open. In the receiver the window after a saturated one is compared against the
threshold (about 15 mV on 200 fF), so this memory does not flip an empty window, but the
cause (a slow node in the preamp after saturation) is not yet found or fixed.
The same memory makes the slowest decision at slow_cold: the -1 mV window after a window
with vin at the rail, common mode 0.8 V, resolves in 1.375 ns without and 1.47 ns with the
kick cancellation capacitors (their load alone: 1.405 ns; scratch runs of the comparator
block bench's stimulus, 2026-12-20), against 1.5 ns; every other window got faster.
