# Design review: tests and runs

The findings of the design review held on the plan (R1 to R8, "Design review of the
architecture"), each with the test or run that covers it in this first cut, its result and
its state: closed (shown at typical, the first issue's corner), open (missed, with the
numbers), or pending for the second issue (corners and mismatch closed). Runs are
`signoff sim signoff/autir.toml BENCH --corner C` on the schematic, on 2026-12-20, on the
final blocks of the first issue, unless another run is named. "CI run" is `bash .ci/run` on
a fresh clone of this repository on the same day (its `signoff run signoff/autir.toml -j 8`).
Charges "at the integration capacitor" are vip - vin just before the latch times the
nominal 150 fF.

| finding | test or run | result | state |
|---|---|---|---|
| R1 noise not budgeted, invisible to transients | `bbnoise` (baseband .noise of squarer, loads and trim DAC, window open; sampled noise of the loads' held gates) at the four corners; its injection sizes are the trrandom currents at iop/ion in `rx`, `wake`, `mc` (0.50 uA per 100 ps and 0.32 uA per cycle, typical), plus the source's noise at RFIN from `noise`'s NF; `rx` prints q10_fc and margins; `wake` prints the empty windows' spread | sigma_n before the integrator's charge sharing: 0.51 fC typ, 0.51 slow_cold, 0.50 slow_hot, 0.53 fast_hot (sampled part 0.44 to 0.49 fC); at the integration capacitor the same injected noise spreads empty windows by sigma_q 0.037 fC at typical (`wake`, CI run: 0.036 to 0.048 fC over the four corners, row window_sigma_n met); rx margins: at typical (CI run) the smallest 10 mV '1' lies 3.05 fC above the decision and the largest empty window 2.40 fC below it, 6.1 and 4.8 times sigma_n taken before charge sharing (0.50 fC), 85 and 67 times the empty-window spread at the integration capacitor | closed at typical; the budget is met at the integration capacitor and missed by 2 to 7% before charge sharing, where the held-gate noise dominates (2 pF hold capacitors) |
| R2 zero-level spread beyond the trim | `review_r2`: 30 mismatch seeds of squarer, loads and trim DAC at code 32, DC imbalance without and with auto-zero (`--samples 30`); `mc` prints trim_code and residual_fc per seed | before auto-zero: sigma 15.8 uA of iop - ion (15.8 fC in 1 ns, range -32.6 to +34.0 uA); after: sigma 0.68 fC at the integration capacitor, 1.1 LSB (LSB 0.634 fC), range -1.55 to +1.29 fC, against sigma <= 5 LSB; `mc` in the CI run: 30 seeds, final codes 29 to 34 (12 at 32), every window decided right | closed at typical |
| R3 the search truncated | half-LSB rounding cell while CAL is high (`spice/trim_dac.spice`); `review_r3`: seven calibrations in one transient with an offset current of -6 to +6 uA (about three LSB) drawn from iop in the window; the controller's bench sweeps the whole range (`logic`, case convergence) | review_r3 (final blocks): offset -6, -4, -2, 0, +2, +4, +6 uA gave codes 33, 33, 32, 32, 31, 31, 31 and residuals +0.14, -0.29, +0.26, -0.13, +0.43, +0.02, -0.45 LSB (fitted LSB 0.610 fC): a +-1/2 LSB sawtooth, largest 0.447 LSB; the first run, on the trim DAC before its switches were sized, skipped a code (0.97 LSB, notes/trim-dac-msb-step.md); logic: 1247 zero-levels from -31.5 to +30.5 LSB, largest residual 0.500 LSB; mean of `mc` residual_fc over 30 seeds: -0.04 fC (spread 0.73 fC, the comparator's input offset included) (the comparator's own offset is not subtracted) | closed at typical |
| R4 common mode had no control | auto-zero sets the common mode every cycle; `rx` prints cm_end_v (window end, empty window); `bbnoise` prints sat_min_mv, the smallest Vds - Vdsat of the squarer and loads at the auto-zero operating point | cm_end_v 0.554 V typical, 0.396 slow_cold, 0.416 slow_hot, 0.746 fast_hot (rx at each corner, the CI run); sat_min_mv -96 typical, -62 slow_cold, -100 slow_hot, -133 fast_hot: the tail and the lower pair sit below Vdsat (0.105 and 0.146 V of Vds at typical against 0.20 and 0.19 V); the window's swing is not in it | open: the squarer's headroom under the diode-connected loads (listed in signoff/pending as squarer-saturation) |
| R5 one threshold had no valid window hot | `rx` prints q10_fc and q_th_fc (the threshold's effective charge, the residual included) at every corner | CI run, rx: q10_fc 5.96 typ, 5.08 slow_cold, 2.89 slow_hot, 3.92 fast_hot; q_th_fc (threshold 0.38 V, residual included) 2.62, 2.61, 2.60, 2.41; the smallest 10 mV '1' clears the decision by 3.05, 2.24, 0.12 and 1.32 fC, the largest empty window stays below it by 2.40, 2.46, 2.48, 2.28 fC; every bit right at every corner | open: Q10 is 5.96 fC at typical and 2.9 to 5.1 fC at the other corners against >= 6 fC (row window_q10, in signoff/pending); VTH is fixed in the second issue |
| R6 power-down counted or forced the reference | `pd`: EN low, CLK and GATE toggling at the pins, the bench reference on its own supply through a source with 30 mV of compliance, current from the transient at the macro's VDD pin | CI run, pd at fast_hot: idd_ua 1.88 uA (row 10 uA, target 5 uA), I(IREF) 0.028 uA, V(IREF) 1.320 V (the reference's own supply; the opened pin draws only leakage); the largest parts, from a scratch breakdown at fast_hot made at 1.54 uA before the IREF switch became a pMOS: the LNA's input device 0.73 uA, the trim DAC cells' leakage through the integrator's loads 0.35 uA, the comparator 0.29 uA | closed; since the third issue pd runs the controller as the flow's netlist of kit cells (autir_rx cells=1), its leakage in idd_ua: 6.22 uA at fast_hot (signoff sim pd, 2026-12-21, with the stronger CLK pin gate; 4.46 uA in the CI run of 2026-12-21 with d_cosim) |
| R7 calibration trimmed a moving offset | `review_r7_frozen`: code frozen at 32, CAL high, blocks as in autir_rx, EN to 2 us; `review_r7_glitch`: a 30 ns EN-low glitch mid-search; `review_rx_late`: the rx data set from 1 us on | frozen: drift from the first search decision to 2 us 0.00025 LSB (0.22344 against 0.22328 fC, LSB 0.634 fC), against 1/4 LSB; the first cut drifted 17.9 LSB (notes/zero-level-drift-at-wake.md); glitch: code back to 32 and CAL high 3 ns after EN fell, VALID 253.8 ns after EN rose again, final code 32, VALID falls 0.70 ns after EN; rx_late: 0 errors at 10 and 70 mV with the data from 1 us on, and the empty windows before the data hold at -2.49 fC (threshold included) from 270 ns to 1 us within 0.03 fC (means of six windows) | closed at typical |
| R8 simulation time had no budget | CPU time of each run from the CI run; the whole sign-off's wall time | one rx run at typical: 7.4 CPU minutes (660 ns, signoff sim of the first cut, lightly loaded machine) to 11.2 (the final blocks, with five other runs beside it); one mc seed: 6.8 CPU minutes (two seeds, 13.5 minutes, final blocks); wake 4.2 to 5.5, pd 0.25, lna and noise seconds. Projection: 4 rx + 30 mc + 4 wake + the rest = about 260 CPU minutes, 33 minutes on 8 cores; measured: the last CI run took 27.6 minutes (196 CPU minutes) on an otherwise idle machine, and an earlier one 36.5 minutes (234 CPU minutes) with two review runs beside it; both gave the same figures. The second issue's extracted netlists add some parasitic nodes; the projection stays under the 90-minute aim. The first rx run took over 26 CPU minutes before the time step was fixed (notes/rx-timestep.md) | closed |

## The window budget at typical

Measured on the final blocks of the first issue (CI run and the named runs), charges at
the integration capacitor unless said otherwise:

- Q10, a 10 mV pulse: 5.96 fC at typical, against >= 6 fC at every corner and the plan's
  15 to 20 fC at typical: **missed at typical** (and 2.89 to 5.08 fC at the other corners).
  The cause is the integrator's charge loss at iop/ion (notes/integrator-charge-loss.md);
  the bench aligns GATE with the pulse late in the window to keep what it can.
- sigma_n: 0.51 fC before the integrator's charge sharing at typical (bbnoise; 0.22 fC of
  white noise in the window, 0.46 fC of the loads' sampled gate noise), **missed by 2%**
  there; the same noise, injected in the transient, spreads empty windows by only 0.036 fC
  at the integration capacitor, because the charge sharing and the output conductance that
  lose signal lose noise too, and more of it (the window weighs late charge most).
- Zero-level spread before trim: sigma 0.68 fC, 1.1 LSB (review_r2, 30 seeds), against
  <= 5 LSB: met. LSB 0.61 to 0.63 fC at typical (review_r3, review_r7_frozen), about Q10 / 9.5, against
  <= Q10 / 8 at the weakest corner: met at typical; with the typical LSB, slow_hot's Q10 is
  only 4.6 LSB.
- Threshold: VTH 0.38 V gives about 2.6 fC with the residual; the window between the
  residual plus 4 sigma and Q10 less 4 sigma is wide at typical (sigma at the integration
  capacitor) but at slow_hot Q10 less the threshold leaves 0.3 fC. VTH is fixed from the
  corner data in the second issue.

## Cases from the second review of the plan

The three cases of the issue "Cases from a second review of the plan" are entered, with
what was run, in `docs/design_review.rst`.
