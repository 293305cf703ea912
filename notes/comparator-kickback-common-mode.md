# Comparator: kickback on each input just over 0.1 fC (fixed)

What failed: comparator block bench, typical and slow_cold: the latch event left
0.106 and 0.105 fC on vip and vin alike (measured 0.9 ns after the CLK fall, before the
dump), against the 0.1 fC budget; the differential part was 0.012 to 0.013 fC.
Cause: the StrongARM tail and drains falling under the input pair's gates dip both
preamp outputs by about 60 mV; the nMOS pair's gate-drain capacitance passes that to
vip/vin, and the 30 kohm loads have not restored it when the hold ends.
Tried: 7.5 fF more on each preamp output changed nothing (slower recovery undid the
smaller dip) and slowed the recovery after a saturated window; removed.
Fix: a minimum cap_cmim (2.1 fF) from each preamp output to a rising clock edge pushes
the same charge back (2 fF ideal left 0.006 fC at typical). Driven from clkb it also
took the charge back at the precharge in one fast step, pulling op/om 110 mV down just
as the dump released vip/vin: 0.18 fC then stayed on each input (inj_cal_vip_fc,
typical). The capacitors now hang on ckc = not clk, with a fast pMOS rise and a weak
nMOS fall (0.3/0.75 um) that follows the latch tail's slow recharge.
Result (signoff sim cmp_block, 2026-12-20), before -> after: kickback_fc 0.106 -> 0.004
(typ), 0.105 -> 0.013 (slow_cold), 0.090 -> 0.017 (fast_hot); inj_cal_vip_fc 0.009 ->
0.007, 0.045 -> -0.014, -0.053 -> -0.010 fC; t_resolve_ns 0.69 -> 0.545, 1.12 -> 0.995,
0.395 -> 0.35; t_resolve_max_ns at slow_cold 1.43 -> 1.47 (limit 1.5).
