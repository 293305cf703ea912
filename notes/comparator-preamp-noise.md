# Comparator: what the preamp's noise was made of (fixed)

What failed: the window noise budget (sigma_n <= 0.5 fC) at slow_hot, 0.52 fC; the
comparator's part, its preamp's input-referred noise from 1 MHz up, was cmp_uv 360 uV
(typ), 362 (slow_cold), 418 (slow_hot), 404 (fast_hot) against 250 uV (signoff sim
bbnoise, previous cell, 2026-12-21).

How it was taken apart: a scratch deck of the cell alone, vip and vin from an ideal
differential source at a set common mode, clk high, .noise of op - om from 1 MHz to
100 GHz over the gain at 1 MHz (bbnoise's definition: 418.7 uV at 0.42 V, slow_hot,
against bbnoise's 418.4). bbnoise holds vip/vin at the integrator's vcm: 0.409 V (typ),
0.430 (slow_cold), 0.426 (slow_hot), 0.381 (fast_hot), read from its window-state
operating point. Shares are sums of each device's noise parts (idid, igig, flicker, the
resistors' body noise); ngspice's per-device totals for the PSP devices are not the sum
of their parts (one read 14 mV against a 3 mV output total) and were not used.

Findings (previous cell):
- White, not 1/f: flicker was 2 to 3 % of the power from 1 MHz up at every corner.
  At typ, 0.6 V, the output density was flat at about 100 nV/rtHz from 10 to 100 MHz and
  fell past the output pole near 450 MHz; 74 % of the power lay below 1 GHz.
- Mostly not the input pairs. At slow_hot, 0.42 V: the common-mode sense sources XMQ1/2
  22.6 %, the nMOS pair 19.2 %, the pMOS pair 19.2 %, the fold mirror outputs XMF1/2
  17.4 %, the fold diodes XMD1/2 12.2 %, the keep-alive sources 5.4 %, the loads 4.0 %.
  At slow_cold, 0.35 V (the pMOS pair alone): the input pairs 30.6 %, the fold 40.4 %,
  XMQ 17.8 %. Each fold device carried the pMOS pair's current plus 5 uA of keep-alive at
  a gm/I of 11 to 12 /V, so it had more gm than the pair device it copied; XMQ carried
  about the nMOS pair's current at gm/I 7 to 12 /V.
- The bandwidth was already as low as the timing allows: 1 ns after the window's end
  op - om was still up to 2.0 % (fast_hot) to 6.6 % (slow_cold, 0.35 V) from its value at
  the latch (settle_pct_max, block bench on the previous cell, 2026-12-21).

Fix: a preamp whose input pairs are almost all of its noise (see the cell's file): the
pMOS pair, the input at the receiver's common mode, drives resistors and an nMOS pair on
the nMOS pair's own tail (current steering), so no mirror, fold or current source adds
its noise undivided; 140 uA in the pMOS pair for its gm; the nMOS pair cascoded and the
pMOS pair's overlap neutralised, so the input capacitance stays near the old cell's.
At bbnoise's common mode the new preamp's noise is the pMOS pair 59 to 67 %, its loads
15 to 17 %, the nMOS pair behind them 11 to 15 %, the output loads 3 to 5 % (scratch deck,
the four corners); flicker is 4 to 5 % of it (the smaller pMOS devices, L = 0.15 um).

Result (signoff sim bbnoise and cmp_block, typ, slow_cold, slow_hot, fast_hot, both
cells, 2026-12-21), previous -> new:
- cmp_uv 360.1 -> 199.3, 362.4 -> 185.1, 418.4 -> 231.3, 403.9 -> 232.0 uV; sig_cmp_fc
  0.217 -> 0.120, 0.240 -> 0.123, 0.278 -> 0.153, 0.219 -> 0.126; sigma_n_fc 0.485 ->
  0.448, 0.485 -> 0.438, 0.515 -> 0.459, 0.483 -> 0.444 (the committed bbnoise deck).
- Over the whole common-mode range (block bench, noise_uv_max): 398 -> 202, 478 -> 179,
  470 -> 239, 414 -> 247 uV.
- Unchanged or better: every decision right from 0.35 to 0.8 V (cm_failures 0);
  t_resolve_max_ns 0.545, 1.23 (1.18 before), 1.04, 0.355; memory_mv 0.0012, 0.0024,
  0.0031, 0.0008 (0.016, 0.034, 0.026, 0.009 before); kickback_fc 0.008, 0.024, 0.023,
  0.0016 (limit 0.1); preamp_gain at least 5.64 (preamp_gain_cm80, fast_hot); idd_ua
  206, 99, 139, 251 (141, 97, 109, 167 before; limit 500); idd_pd_na 9.7, 0.24, 15.8,
  323 (9.1, 0.18, 27, 383 before), cmp held at 0; settle_pct_max 2.6, 4.2, 4.4, 1.5 %
  (3.3, 6.6, 5.1, 2.0 before).
- Input capacitance: node_cap_ff (on the bench's 150 fF) +9 to +11 fF at 0.4 V, +6 to
  +21 fF at 0.6 V (node_cap_ff 233, 246, 238, 233 against 227, 225, 222, 224), +8 to +37 fF
  at 0.8 V, where the neutralising capacitors act alone; in bbnoise the integration node's
  c_x_ff rose by 5.1, 6.0, 4.7, 8.7 fF (to 863, 904, 910, 807).
- Input offset over 30 mismatch draws at typical (scratch DC deck with the kit's mismatch
  models, the preamp in a servo loop): sigma 1.8 mV at 0.6 V and 1.9 mV at 0.41 V; the
  previous cell 2.0 and 2.5 mV over the draws whose loop converged (28 and 17 of 30).
