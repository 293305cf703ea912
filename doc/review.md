# Design review: tests and runs

The findings of the project's three design reviews (the design reviews' document: "Design
review of the architecture", R1 to R8, on the plan; "Review of the first cut", F1 to F7; and
"Review of the revised plan", G1 to G5), each with the test or run that covers it in the
second cut, its result and its state: closed (shown at every corner unless said), open (missed,
with the numbers and where it is listed), or covered by a row of the sign-off.

"CI run" is `bash .ci/run` on a fresh clone of this repository at commit 23dd703 on 2026-12-21 (its
`signoff run signoff/autir.toml -j 8`, then the drawn cells' configurations), on the
extracted LNA core and squarer (merged-finger netlists, `make extracted`) with the other
blocks on their schematics, at the four corners typ (tt, 1.2 V, 25 C), slow_cold (ss,
1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C). Other runs are
named: `signoff sim signoff/autir.toml BENCH --corner C` on the same commit unless said.
The CI run of the third cut, `bash .ci/run` on a fresh clone of commit 8471d30 on 2026-12-21
(VTH 0.50 V, the bias block's start-up window, the controller through the flow and on
transistors in pd and in rx's power), is named "CI run of 8471d30" where its figures are
quoted; it ended SIGNOFF FAIL on one item (the mismatch bench's seed 10 at slow_hot found no
operating point: `notes/mc-seed-operating-point.md`; with a 1 Tohm shunt on every node in
the mc deck, signoff sim mc at 73990c5 gave 0 wrong decisions in all 10 seeds at slow_hot and
30 at typ; the whole CI was not rerun).

The CI run of the controller's flow, the model and the datasheet, `bash .ci/run` on a fresh
clone of commit ba32c59 on 2026-12-21 (the lock's new rows copied in; the flow's timing with
a 5 % derate), is named "CI run of ba32c59": exit 0 in 3665 s (61 minutes), SIGNOFF OPEN with
three rows whose benches are not built (power and function_typ: rx_cells; stability:
bias_loop), faults 4 of 4, the controller's layout and both drawn cells SIGNOFF PASS. Its
figures of the rows that the earlier runs share are the same to the third digit as the CI
run of 8471d30 (README, Results); new in it: derated slack +0.062 / +0.201 ns (slow) and
+0.432 / +0.057 ns (fast), model_error 0.98 / 3.68 / 2.39 / 0.28 %, ber_amplitude 4.76 mV
at typ, mismatch codes 28 to 37 (typ, 30 seeds) and 27 to 36 (slow_hot, 10 seeds, every one
deciding all windows right with the mc deck's 1 Tohm shunt), the bias block's start-up
34.8 / 43.6 / 40.7 / 25.6 ns (the LNA's current) and 40.5 / 48.5 / 47.0 / 41.3 ns (nb_sq).

Charges are on C_int, the integration node's capacitance at the latch: the integrator's
cap_cmim (0.6 pF a side) with the comparator's input and the switches in parallel, which
each receiving bench measures with a reference charge (0.68 to 0.79 pF over the corners).
sigma_n is one window's noise on it (bbnoise), 0.449 fC at the largest corner.

## Review of the second cut and of the plan revised for the package

The findings of "Review of the second cut" (H1 to H14) and "Review of the plan revised for
the package" (I1 to I5), each with the test or run that covers it in this cut, its result
and its state. "CI run of 1f86c39" is `bash .ci/run` on a fresh clone of commit 1f86c39 on
2026-12-21 (the README's Results); other runs are named.

| finding | test or run | result | state |
|---|---|---|---|
| H1 the first DOUT under VALID decided without the threshold | The controller holds VALID one cycle more (VALID at the 27th CLK edge after EN, `rtl/autir_cal.sv`); `logic` checks at every edge under VALID that DOUT's window had the threshold (case schedule) and that a window without it deciding '1' is never under VALID (case first_bit); `rx` counts the decision at VALID's rise as a '0' bit in errors_10mv (`notes/first-bit-without-threshold.md`) | CI run of 1f86c39: logic 0 failures; rx's VALID-rise decision '0' at every corner (window 26, the first with the threshold, at every corner); EN to VALID 263.81 / 263.88 / 263.88 / 263.79 ns (wake, typ / slow_cold / slow_hot / fast_hot) | closed (rows logic_failures, errors_10mv, t_valid) |
| H2 a strong pulse gives less charge than a weak one | - | not built: the datasheet does not state the transfer over amplitude | open: `review-transfer-amplitude` in signoff/pending |
| H3 sampled noise injected where the auto-zero removes it | - | not built | open: `review-noise-where-it-acts` |
| H4 VTH a switched-capacitor load | Every receiving bench drives VTH through 1 kOhm from a source referred to VSS (`notes/vth-ideal-source-timestep.md`) | no source limit stated yet | open: `review-vth-drive` |
| H5 on a bonded supply the LNA oscillated | The package model (`benches/package.spice`: every pad through 1 nH and 0.2 ohm, two VSS pads, the LNA's own VDD pad) in every bench that holds the LNA; the LNA's drain and cascode loop closed on the macro by CDL with a damping leg (`spice/lna.spice`), the macro's supply decoupled and damped (`spice/supply.spice`); the ladder searched again with RFIN's wire (`notes/lna-package-oscillation.md`, `notes/lna-package-ladder-retune.md`). `lna` prints mu_min (row lna_stability, >= 1), `rx` and `rx_cells` the supply ripple; planted fault lna_local_decoupling_out | CI run of 1f86c39: mu_min 1.055 / 1.047 / 1.062 / 1.070 (each at 20 GHz, the sweep's top); rx 0 errors at 10 and 70 mV at every corner, Q10 47.1 / 64.2 / 26.9 / 27.3 fC; supply ripple 4.74 / 4.49 / 4.36 / 4.68 mV (rx), 6.00 mV (rx_cells); the fault caught at every corner (faults 6 of 6) | closed (rows) |
| H6 IREF's power-down switch and the reference's rail | - | not built | open: `review-iref-rail` |
| H7 the model on ideal bias | - | not built | open: `review-model-bias` |
| H8 the BER on one noiseless calibration | - | not built | open: `review-ber-residual` |
| H9 measurements without a test that can fail | Known-answer tests for the new post scripts (`tests/test_rx_cells_post.py`, `tests/test_stimulus.py`) | the older scripts not yet | open: `review-measure-tests` |
| H10 figures copied from other runs | rx's power no longer adds another bench's figure: the whole macro's power is rx_cells' own run | margins and injected noise still copied | open: `review-copied-figures` |
| H11 the specification's check not complete | The lock's new rows copied into `signoff/` (stability, startup_lna, startup_squarer, the controller's rows, function_typ, power from rx_cells); the flow's slack with a 5 % derate (`flow/report_corners.tcl`); `make typ` builds the extracted cores first; bench `bias_loop` and `bias_block` in CI | CI run of 1f86c39: every locked row measured and met but idd_pd, whose run timed out there (6.20 uA in the pd bench by itself after it; README, Results) | open for the layout fault and the one review table: `review-check-complete` |
| H12 CI two to three times its aim | rx_cells at typ only and as short as its rows allow, on KLU | CI run of 1f86c39: 5395 s (90 minutes), with other simulations on the same machine beside it; idd_pd timed out there (`notes/pd-runtime-timeout.md`) | open: `review-ci-time` |
| H13 the RF stimulus's coinciding time points | `measure/stimulus.py` prints ten significant digits; `tests/test_stimulus.py` checks that every generated source's times strictly increase (`notes/rx-pwl-points-on-the-package.md`) | no PWL warning in the CI run of 1f86c39 | closed |
| H14 two benches start without an operating point | The mc deck without the 1 Tohm shunt it took before the package, with 1 aF on every node (`notes/mc-vss-newton-tolerance.md`) | CI run of 1f86c39: every bench found its operating point by dynamic gmin stepping (logic_power by source stepping), none by ngspice's transient fallback | open: the node that stopped wake's and mc's operating point before was not identified (`review-operating-point`) |
| I1 a ground wire in the LNA's degeneration | As H5: the LNA's loop closes on the macro through CDL; two VSS pads; RFIN's wire in the package and in the ladder's tuning | CI run of 1f86c39: S11 -10.48 / -10.58 / -10.63 / -10.23 dB, gain 23.82 / 24.37 / 22.69 / 22.60 dB (typ / slow_cold / slow_hot / fast_hot) | closed (rows s11, gain) |
| I2 a few pF cannot damp 2 nH | Damping legs: RDL + CDLD beside the LNA's CDL, XRD + XCD beside the macro's CU (`spice/lna.spice`, `spice/supply.spice`); the supply ripple printed by rx and rx_cells | CI run of 1f86c39 (lna): the supply's impedance at the macro peaks at 2.9 / 2.8 / 3.1 / 3.1 ohm (VDD) and 5.2 / 4.9 / 5.6 / 5.5 ohm (the LNA's pad); VDD - VSS ripple as H5 | closed |
| I3 the lock reads power and typical function from rx_cells | Bench `rx_cells`: the macro on its package with the controller as the flow's kit cells, wake-up, calibration and 1010 at 10 mV and 1010 at 70 mV, 368 ns at typ, KLU (`notes/rx-cells-operating-point.md`); `rx` keeps the controller in d_cosim at four corners | CI run of 1f86c39: power 8.62 mW, 0 errors, ripple 6.00 mV, 51 minutes of one core in that run (35 alone); it started 21 minutes into the sign-off | closed (rows power, function_typ); started first in CI: not met (`review-ci-time`) |
| I4 CI cannot reach 30 minutes without cutting mc | - | not built | open: `review-ci-time` |
| I5 the threshold's upper bound without the residual's tail | - | not built | open: `review-threshold-bound` |
| datasheet silent on the cold high-supply failure and EN at power-up | Operating conditions, EN's pin row and wake-up paragraph (`measure/datasheet.py`) | decisions lost at -20 C (1.2 to 1.32 V) and 0 C (1.32 V); runs outside CI, 2026-12-22 | open: `comparator-cold-high-supply` |

## Review of the first cut

| finding | test or run | result (CI run unless named) | state |
|---|---|---|---|
| F1 the integrator did not integrate | Folded cascode into isolated integration capacitors (`spice/integrator.spice`); the window at the switch extended past the gate for the squarer-to-C_int lag (`notes/integrator-transfer-lag.md`). Bench `int_weight`: a 10 fC test charge at 0.1 to 0.9 ns of the gate (as the integration switch sees it) and spread over it; rows int_kept (>= 0.6), int_flatness (>= 0.85), int_droop (<= 0.05). `rx`, `mc`, `wake` with the pulse centred (derivation in `benches/gen_rx_stimulus.py`, checked by rx's t_gate_switch_ps) | kept_min 0.709 typ, 0.686 slow_cold, 0.692 slow_hot, 0.707 fast_hot; flatness 0.942 to 0.954; droop 0.0008 to 0.0024. On the cap_cmim alone (kept_ci_min, printed): 0.57 to 0.58. The GATE pin to the switch: 379 ps typ, 594 slow, 274 fast_hot. Q10 with the pulse centred: 49.1, 65.1, 27.8, 28.8 fC | closed (rows) |
| F2 the squarer's tail and lower pair not saturated | No tail (`notes/squarer-bias-headroom.md`); folded integrator at VDD - 0.25 V. Bench `sat`: every squarer device, MP, MC, MF, MA and the trim cells, at rest and with a 70 mV pulse train's bias shift; row sat_min (>= 50 mV); the headroom sum at slow_cold in `spice/squarer.spice` and `spice/integrator.spice` | sat_min 108.1 typ, 64.9 slow_cold (MP), 87.3 slow_hot (MP), 86.7 mV fast_hot (lower pair); the train shifts the squarer's gates by under 1.1 mV | closed (row) |
| F3 a strong '1' leaves memory in the next window | `rx` prints isi_fc: the empty windows right after a 70 mV '1' against the other empty windows | 0.21 typ, 0.55 slow_cold, 0.31 slow_hot, 0.22 fC fast_hot, against 0.1 fC (VTH 0.65 V); CI run of 8471d30 (VTH 0.50 V): 0.21, 0.64, 0.40, 0.20 fC; every bit right (margins below). Two recorded attempts (gate resistors 2.5 kOhm; a stronger common-mode restore), and scratch runs place the cause in the comparator inside the receiver (`notes/rx-memory-after-strong-one.md`) | open: `rx-memory-isi` in signoff/pending |
| F4 signal and noise compared at different nodes | Bench `bbnoise`: one window's noise as charge on C_int with the signal's weighting (white noise of squarer, sources, cascodes, sinks and trim cells from a .noise of the window state, the hold's kT/C, the comparator's input noise from 1 MHz); row window_sigma_n (<= 0.5 fC); its injection sizes feed `rx`, `wake`, `mc`; `rx` prints margin1_sigma and margin0_sigma from the calibrated decision level (rows margin_one, margin_zero, >= 5) | sigma_n 0.415 typ, 0.405 slow_cold, 0.449 slow_hot, 0.430 fC fast_hot; margins in 0.449 fC: margin_one 78.0, 120.7, 33.9, 36.0; margin_zero 31.4, 24.4, 28.1, 28.1 | closed (rows) |
| F5 the NF had no gate resistance | The drawn input device's gate resistance (1.08 ohm, formula in `spice/lna.spice`) in series with the gate; `noise` prints nf_db with it and nf_rf_db under the kit's RF MOS model | final CI run: see the README's table (nf_db 1.64 to 2.28 dB, nf_rf_db 3.56 to 4.54 dB, extracted) | closed |
| F6 Q10 halved from typical to slow_hot | The LNA's input current held over corners by a replica loop in the bias block (`notes/lna-bias-constant-gm.md`: a constant-gm or PTAT current lowers the hot gain); the ladder searched again on the drawn core for the pulse's energy gain at the weakest corner (`notes/lna-merged-core-retune.md`); no extra squarer current | Q10 27.8 fC at slow_hot against 49.1 at typical (0.57), 65.1 at slow_cold, 28.8 at fast_hot; window_q10 (>= 6 fC) met with 4.6 times margin | closed (row) |
| F7 mismatch tried only at the widest window | `mc` over 10 seeds at slow_hot (the lowest Q10), row mismatch_errors_weak, beside the locked 30 at typical; `mc` prints each seed's codes, residual and margins | 0 wrong decisions in every seed; codes 28 to 35 (typ) and 31 to 36 (slow_hot); residual (the comparator's offset included) -4.1 to +3.6 fC; margins 71.8 to 87.6 and 29.5 to 33.5 sigma at typ, 28.4 to 36.5 and 25.9 to 30.1 at slow_hot | closed (rows) |

## Review of the revised plan

| finding | test or run | result | state |
|---|---|---|---|
| G1 the isolated integrator must fit the stack at 1.08 V | As F2: no tail; iop/ion at VDD - 0.22 V at slow_cold; the headroom sum written in both block files | sat_min 64.9 mV at slow_cold (CI run) | closed (row sat_min) |
| G2 an auto-zeroed high-gm device fills the noise budget | The auto-zeroed sink MA has a gm of about 1 mS and a 1 pF hold; its held noise is the hold's kT/C (`notes/bbnoise-held-noise-counted-twice.md`); each corner's noise is measured, and the benches inject the largest corner's | held part 0.07 to 0.09 fC of sigma_n (bbnoise, CI run); injected 0.73 uA per 250 ps and 0.27 uA per cycle | closed |
| G3 holding conversion with squarer current | The squarer runs at 0.5 to 0.6 mA (less than the first cut's 0.8 mA); Q10 is held with the LNA (F6) | as F6 | closed |
| G4 no single VTH at the budget's edge; margins on extremes | VTH 0.65 V for every corner and seed (rx and mc), derived in `benches/rx.sp` from the bounds [residual 99.9 % + 5 sigma_n, Q10 - 5 sigma_n] at their own worst corners with the cap_cmim corner: [0.20, 1.03] V; margins from window means, in sigma_n, from the calibrated decision level | threshold charge 14.3, 11.4, 13.0, 12.7 fC (rx, CI run); the smallest margins 33.9 (one) and 24.4 (zero) sigma | closed; `vth-fixed` left the pending list. Since then VTH is 0.50 V (inside the same bounds, for the model's sensitivity: `notes/ber-stretch-threshold.md`); rx at typ and slow_cold at 0.50 V (signoff sim, 2026-12-21): Q_th 11.1 and 10.4 fC, margins 85.2 / 24.2 and 122.7 / 22.3 sigma, 0 errors |
| G5 search noise makes the residual's tail larger | The controller's bench (`logic`) runs its noise case at the largest sigma_n / LSB, 0.36 (slow_hot: 0.449 fC over 1.266 fC, int_weight's lsb_fc), 4000 runs, and prints the residual's 99.9 % point | 1.19 LSB (1.6 fC at fast_hot's LSB), taken into VTH's lower bound; 15 of 4000 runs beyond 1 LSB (listed miss `logic-noise-tail`) | closed (the tail stays listed) |

## Design review of the architecture

| finding | test or run | result | state |
|---|---|---|---|
| R1 noise not budgeted, invisible to transients | As F4 and G2: `bbnoise`, and its seeded injection in `rx`, `wake`, `mc`; the RF source's noise (NF 2.36 dB, the largest corner's) is written into the generated source around each pulse (`notes/rx-runtime-noise-steps.md`) | sigma_n 0.405 to 0.449 fC; `wake`'s empty windows after calibration spread by sigma_q_fc (CI run, wake) | closed (row window_sigma_n) |
| R2 zero-level spread beyond the trim | The integrator's auto-zero at every cycle (MA); `mc` prints the final trim code of each seed | codes 28 to 35 over 30 seeds at typ and 31 to 36 over 10 at slow_hot (CI run): within 2..61, spread about 1.5 LSB. The first cut's DC deck review_r2 (30 seeds of squarer and diode loads) went with those loads and was not rerun | closed |
| R3 the search truncated | Half-LSB rounding cell while CAL is high; `logic` case convergence (1247 zero-levels: largest residual 0.500 LSB); review run `review_r3` (seven calibrations, an offset swept over three LSB, on this cut) | see "Review runs of the second cut" below | closed |
| R4 common mode had no control | The auto-zero sets each side's level every cycle; the dump returns vip/vin to a common-mode replica; `rx` prints cm_end_v; `sat` the saturation margins | cm_end_v 0.41 typ, 0.44 slow_cold, 0.43 slow_hot, 0.39 V fast_hot (CI run); sat_min as F2 | closed |
| R5 one threshold had no valid window hot | As G4 | as G4 | closed |
| R6 power-down counted or forced the reference | `pd`: EN low, CLK and GATE toggling at the pins, the bench reference on its own supply; the controller as the flow's netlist of kit cells (autir_rx cells=1), so that its leakage counts | idd_ua 6.24 uA at fast_hot (CI run of 8471d30; row 10 uA, target 5 uA); 4.46 uA in the CI run of 6b017ec, with the d_cosim controller, which draws nothing | closed |
| R7 calibration trimmed an offset still moving | Review runs `review_r7_frozen` (code frozen at 32, EN to 2 us), `review_r7_glitch` (a 30 ns EN-low glitch mid-search), `review_rx_late` (the rx data set from 1 us), on this cut | see "Review runs of the second cut" below | closed |
| R8 simulation time had no budget | CPU time of each run in the CI run; the whole CI's wall time | see "Simulation time" below | closed |

## Review runs of the second cut

Run on commit 0094552 (the CI run's circuits and benches; its later change is the README),
2026-12-21, `signoff sim signoff/autir.toml review_r7_frozen review_r7_glitch review_r3
review_rx_late --corner typ -j 4`, the LNA core and squarer extracted as in the CI run. Each
deck's header in `benches/review/` says what it does; `measure/review_post.py` and
`measure/rx_post.py` print the figures.

| run | what | result (typ) |
|---|---|---|
| `review_r7_frozen` (R7) | the receiver from its blocks with code 32 and CAL held from t = 0 (no controller), no noise, EN at 7 ns, to 2 us; code 33 after 2 us for the LSB | zero-level in the first search window (cycle from 120 ns) 0.5285 fC against 0.5285 fC at 2 us: drift 0.00002 LSB (LSB 1.39 fC); the largest drift over every window from the first search window to 2 us is the same 0.00002 LSB, against the architecture's 1/4 LSB |
| `review_r7_glitch` (R7) | `wake` with a 30 ns EN-low glitch in the middle of the search | VALID low at the glitch; 3 ns after it the code is back at 32 and CAL high; the new calibration raises VALID 253.84 ns after EN's return; final code 32, residual -0.23 fC |
| `review_r3` (R3) | `wake` with seven calibrations in one transient, an offset current stepped -2.4 to +2.4 uA (three LSB of window current) in the EN-low gaps | final codes 33, 32, 32, 32, 31, 31, 31 (two codes crossed); residual over the six empty windows after VALID +0.02, +0.64, +0.22, -0.13, +0.59, -0.00, -0.16 LSB (LSB 1.22 fC from the sweep's fit): the rounding sawtooth, its two largest points 0.14 and 0.09 LSB past 1/2 LSB, about one sigma of the six windows' mean (one window's noise 0.31 to 0.71 fC in this run); every calibration VALID at 253.84 ns |
| `review_rx_late` (R7) | `rx` with its data from 1 us (the zero-level given 750 ns more to move after VALID) | 0 errors at 10 and 70 mV; Q10 48.8 fC; margins 76.8 (one) and 31.7 (zero) sigma_n, against 78.0 and 31.4 in the CI run's rx, where data starts after VALID; residual -0.03 fC, trim code 32 |

R7 is closed: with the code frozen the zero-level does not move after the bias wait, an EN
glitch starts a fresh calibration, and the decisions 750 ns later carry the same margins.
R3 is closed as the rounding's sawtooth; the calibration's tail under search noise is the
listed miss `logic-noise-tail` (G5).

## Simulation time

The CI run of 1f86c39 (2026-12-22, the macro on its package) took 5395 s (90 minutes) with
other simulations on the same 8 cores beside it for most of its run, so its times are long
against a quiet machine: each run's time from its deck to its log was rx 508 to 531 s a corner,
wake 171 to 219 s, one mc seed 225 to 855 s (40 seeds, 252 CPU-minutes in all), the model 219
to 254 s a corner, logic_power 1285 s, rx_cells 3081 s (1939 s in a signoff sim of 2026-12-21), pd at
fast_hot more than 1800 s (it timed out: `notes/pd-runtime-timeout.md`); the faults 1035 s,
most of it the model's planted fault, which runs the model at four corners on one core.
rx_cells started 21 minutes into the sign-off: signoff starts a configuration's runs in the
order of its rows, the locked file's first, and the locked power row comes after lna, noise,
rx, mc's 30 seeds, wake and pd (listed: `review-ci-time`).

The CI run of ba32c59 took 3665 s (61 minutes); its spec check 2920 s, the faults 701 s,
and its last 20 minutes the logic_power bench at typ alone. The CI run of 8471d30 took 5358 s (89 minutes) against the architecture's 90: its spec check
now holds the flow (about 6 minutes), logic_power (22 minutes at typ; it started last, alone at the
end of the spec check, and it is the last bench in the configuration), pd with the controller's 2,294
transistors (6.5 minutes), the model's planted fault (the model bench at four corners, two at
a time), and beside it the controller's routed layout (`make logic-layout`: its own flow run
and a 24-minute transient). Moving logic_power and flow ahead of the receiver benches in
`signoff/autir.toml` is the first saving to make; it was not made after this run.
The figures below are from the CI run of 23dd703.

One run's time in the CI run (each run is one ngspice thread on a shared 8-core machine; wall
time from its deck to its log, with seven other runs beside it): `rx` 732 s at typ and 702 s
at slow_hot; one `mc` seed 336 s at typ and 303 s at slow_hot; `wake` 262 s at typ. The sign-off
runs 4 rx, 40 mc seeds (30 at typ, 10 at slow_hot), 4 wake and the short benches: about
4 x 12 + 40 x 5.4 + 4 x 4.4 + 10 = 292 CPU minutes, 37 minutes on 8 cores; its spec check took
2338 s (39 minutes), and the whole `.ci/run` (pytest, layouts, extractions, the sign-off with
its faults, the drawn cells' configurations) 2583 s (43 minutes), against the architecture's
90 minutes. The first cut's rx took 7.4 to 11.2
CPU minutes; this cut's is slower for the extracted cores' wiring, the larger comparator and
the integrator's phase logic, and faster for the noise sources' coarser steps
(`notes/rx-runtime-noise-steps.md`: with the old 25 ps RF noise steps an rx run did not
finish in 30 minutes).

## The window budget

From the CI run, charges on C_int, at typ / slow_cold / slow_hot / fast_hot:

| budget (architecture) | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Q10, a 10 mV pulse centred in the gate | >= 6 fC (aim 7 to 8 at the weakest) | 49.1 | 65.1 | 27.8 | 28.8 |
| sigma_n, one window's noise | <= 0.5 fC | 0.415 | 0.405 | 0.449 | 0.430 |
| mean '1' above the decision, in sigma_n | >= 5 | 78.0 | 120.7 | 33.9 | 36.0 |
| decision above the mean empty window, in sigma_n | >= 5 | 31.4 | 24.4 | 28.1 | 28.1 |
| one trim LSB (int_weight) | <= Q10 / 8 at the weakest corner (3.5 fC) | 1.26 | 1.22 | 1.27 | 1.35 |
| kept fraction of a charge in the gate, least / most | >= 0.6, >= 0.85 | 0.709 / 0.942 | 0.686 / 0.945 | 0.692 / 0.954 | 0.707 / 0.946 |
| droop, window end to latch | <= 0.05 | 0.0020 | 0.0008 | 0.0008 | 0.0024 |
| memory after a 70 mV '1' (isi_fc) | <= 0.1 fC | 0.21 | 0.55 | 0.31 | 0.22 |

The integration capacitor is 0.6 pF a side, above the plan's 100 to 300 fF: xp/xn's own
0.13 pF keeps its share when the integration switch opens, and the comparator and switches
add 0.12 pF on vip/vin; against 250 fF the capacitor kept about half of what arrived
(`notes/integrator-parasitic-share.md`).

## Cases from the second review of the plan

The three cases of "Cases from a second review of the plan" are entered, with
what was run, in `doc/design_review.rst`.
