# nb_sq took 58 to 69 ns to settle after EN

- What failed: the bias block bench (bias_block, 2026-12-20, tailless squarer): nb_sq, the
  squarer's bias port, was within 1 % of its final value 58 ns after EN at typ, 69 ns at
  slow_cold, 67 ns at slow_hot and 47 ns at fast_hot, against the architecture's 60 ns for
  the bias (rerun on 2026-12-21 before any change: 57.5, 68.1, 66.7, 46.2 ns). The pMOS
  gate line p0 was within 1 % in 7 ns, nb_lna in 19 to 23 ns.
- Cause: the 50 uA mirror XMPS is a current source into the squarer's port: RSU (5 kOhm)
  and the diode MBT, with the four 400 fF gate capacitors behind 10 kOhm each. From nb_sq
  that is about 7 kOhm to some 1.7 pF: the scratch waveforms (the bench's deck with the
  squarer's gates saved, 2026-12-21) decay with 11 ns at typ and 13.5 ns at slow_cold. On
  top of it, sq_in falls by 0.35 V while the LNA wakes (until 31 to 40 ns after EN) and
  pulls g1 and g3 down through their coupling capacitors.
- Analysis before the attempts (scratch, ideal current source into nb_sq for a fixed time
  after EN, typ): 100 to 200 uA for 8 to 20 ns brought nb_sq to 25 to 48 ns but the gates
  only to 40 to 54 ns, and the charge that lands right depends on the corner's final
  voltage; a time-limited current boost alone was not taken further.

## Attempts (bias_block bench, 2026-12-21; t_nb_sq_ns, nb_sq within 1 %)

1. A 5-transistor amplifier (nMOS pair, pMOS mirror, 100 uA tail) in unity gain onto
   nb_sq, following a replica of the squarer's bias path (RSU, MBT, fed 50 uA), on for a
   timed window after EN. With a series pMOS switch in the replica's feed, gated by the
   timer ramp: 70.8 typ, 81.8 slow_cold (the switch starved the replica); that switch
   driven by a logic level: 51.3 typ, 60.1 slow_cold; the feed switched at its gate
   instead: 51.1 typ, 58.9 slow_cold; with wider loads and a 160 uA tail: 56.4 typ, 74.6
   slow_cold (slow_hot and fast_hot not run). At slow_cold (1.08 V, nb_sq 0.82 V) the pMOS load's
   Vsg leaves the input device in triode, and nb_sq stayed 24 to 100 mV below the replica.
   Missed; reverted.
2. No amplifier: during the window a pMOS pass XSW ties nb_sq to REP, four copies of the
   squarer's bias path fed by four copies of XMPS (gates on p0 through an nMOS pass): equal
   currents into equal loads keep nb_sq's final value while the resistance from nb_sq
   falls five-fold. 40.8 typ, 47.9 slow_cold; p0 within 1 % only after 23 to 25 ns (its 1 um
   pass held p0 up while the 20 units' gates charged). Met at the two corners run; kept
   as the basis of the fix below.
3. As 2, the copies' gate line from its own pMOS diode, fed by a copy of MN0 on n0, cut at
   the window's end: 37.7 typ, 45.1 slow_cold, 44.4 slow_hot, 43.7 fast_hot, but the LNA's
   gate needed 70.1 ns at fast_hot (t_gate_ns, 25.5 before): cutting the copy moved its
   channel charge and pulled n0 down 5 mV, and the LNA's replica loop, which runs from n0,
   carried it to the gate beyond the bench's 1 mV. A slower cut moves the same charge and
   did not help (85.1 ns). Missed; reverted.
4. As 3, fed from a one-unit p0 leg through an nMOS diode: 45.4 typ, 59.4 slow_cold,
   53.5 slow_hot, 47.3 fast_hot, LNA as before; the chain's stages sit at other drain
   voltages than MN1 and MP0, the gate line came 9 mV above p0 at slow_cold and REP 15 mV
   below nb_sq's final value. Within 60 ns by 0.6 ns at slow_cold; reverted for attempt 2.

## Fix (spice/bias.spice, the nb_sq start-up section)

Attempt 2 with a 4 um pass to p0, two copies instead of four, and the window's signals
ordered: w1 ends the window (XSW and the pass to p0 open together), w2, 3 to 26 ns later,
pulls the copies' gate line to VDD; the timer is one p0 unit into 0.79 pF, its capacitor
held at VSS in power-down. With four copies and the same pass: 48.4 typ, 45.6 slow_cold,
44.9 slow_hot, 42.6 fast_hot, p0 within 1 % in 16 to 19 ns; two are as fast and load p0 less.

| bias_block, 2026-12-21 | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| t_nb_sq_ns (60 ns) | 40.5 | 48.5 | 47.0 | 41.3 |
| before (same day) | 57.5 | 68.1 | 66.7 | 46.2 |
| t_nb_lna_ns / t_gate_ns / t_idd_lna_ns | 20.0 / 34.5 / 34.8 | 20.8 / 42.9 / 43.6 | 22.7 / 40.7 / 40.7 | 18.9 / 25.5 / 25.6 |
| idd_bias_ua after the window (before: 318.39, 316.50, 317.42, 315.03) | 318.39 | 316.50 | 317.42 | 315.06 |

Scratch runs of the same deck with the nodes saved (2026-12-21): the window ends (s rises)
47, 55, 51, 41 ns after EN; REP is then within 0.3 to 3.9 mV of nb_sq's final value; p0
within 1 % in 11.5 to 13.9 ns (7 ns before); the squarer's gate g3 within 1 % in 47, 62,
57, 37 ns (63, 78, not run, not run before); the block draws 100 to 140 uA more 30 to 40 ns
after EN and nothing more after the window. At fast_hot the opening pass lifts nb_sq by up
to 8.4 mV (1.2 %) for 0.3 ns as the window ends; the bench's 41.3 ns includes it.

Nothing else moved (the same benches on main's commit 5e51cfd, run the same day, in
brackets): pd fast_hot idd_ua 6.236 (6.22 in the README); wake typ t_valid_ns 253.82,
residual_fc -0.2231 (253.82, -0.2231); bbnoise slow_hot sigma_n_fc 0.4490 (0.449; the
bench holds no bias block); sat slow_cold sat_min_mv 64.96 (64.9); rx slow_hot errors 0 and
0, q10_fc 27.773 (27.797), margin1_sigma 38.64 (38.69), margin0_sigma 23.22 (23.22),
isi_fc 0.3952 (0.3951), power_vdd_mw 7.352 (7.352).
