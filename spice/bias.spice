* bias: bias distribution from the bench's 50 uA reference, with power-down.
* IREF (current into the pin) -> switch -> nMOS diode MN0 -> MN1 -> pMOS diode MP0 ->
* pMOS mirrors that source the squarer's, comparator's and trim DAC's currents into their
* own nMOS diodes (nb_sq, nb_cmp, nb_dac, nb_int).
* The LNA (nb_lna) has a replica loop instead of a plain mirror: it holds the current of the
* LNA's input device M1 at 58 x 11/3 x IREF/2 (5.2 mA at typical), whatever its drain
* voltage. A plain mirror into the LNA's replica diode MB set MB's current, but MB's drain
* sits at its gate while M1's sits under the cascode, 0.15 to 0.3 V apart, and M1's short
* channel turned the same 100 uA into 4.2 mA at slow_cold and 6.2 mA at fast_hot. Over the
* four corners the LNA's lowest in-band gain peaks near one M1 current, 5.0 to 5.3 mA
* (sweeps of the replica current at each corner); a constant-gm or PTAT current lowers it
* at the hot corners (notes/lna-bias-constant-gm.md).
* EN low (en_q low): the IREF switch opens (no path from the pin), MN0's gate and every
* nb_* go to VSS, the pMOS gate line p0 and the loop's gate k to VDD, so nothing here
* conducts; the loop has no start-up path of its own (MS from IREF's MN0 starts it).
* nb_sq has a start-up window after EN (end of this file): two copies of the squarer's bias
* path tied to nb_sq for 41 to 55 ns, then off, so that nb_sq settles within the
* architecture's 60 ns for the bias (40 to 48 ns, bias_block bench, 2026-12-21); in
* power-down the window's timer capacitor is held at VSS and the copies' gate line at VDD.
* Currents at typical (lna bench, 2026-12-20): nb_lna 101 uA, nb_sq 49 uA, nb_cmp 20 uA,
* nb_dac 10 uA, nb_int 20 uA (added with the folded integrator), the replica 93 uA, the loop's comparison 25 uA, MP0's branch 50 uA:
* 318 uA from VDD with both unloaded outputs at zero in that bench (0.38 mW); IREF itself
* comes from the bench. The start-up window adds 110 uA while it lasts and nothing after it
* (idd_bias 318.39 uA at typ after the window, the same as without it; bias_block bench,
* 2026-12-21).
.subckt bias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vdd vss

* --- EN buffer: en_b = not EN, en_q = EN, minimum inverters (the nets switch once a frame)
XEN1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEP1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN2 en_q en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEP2 en_q en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- reference input: pMOS switch (on while en_b is low) opens IREF in power-down. A pMOS,
* because both its ends sit at MN0's Vgs (0.55 V typical, 0.8 V at slow_cold): an nMOS
* switch there had 0.3 V of gate drive at 1.08 V and let the pin rise into the bench
* reference's compliance, so only 20 uA came in at slow_cold (see notes). 8 um / 0.13 um.
XSREF n0 en_b iref vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
* MN0: diode for 50 uA, 4 um / 1 um (long for matching to MN1; Vgs about 0.55 V)
XMN0 n0 n0 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD0 n0 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MN1: 1:1 copy, sinks 50 uA from the pMOS diode
XMN1 p0 n0 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --- pMOS side: unit 2 um / 1 um = 10 uA; MP0 is 5 units for 50 uA
XMP0 p0 p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pulls the gate line to VDD in power-down (on while en_q is low)
XPU0 p0 en_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* outputs: 5, 2, 1 and 2 units
XMPS nb_sq p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC nb_cmp p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD nb_dac p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nb_int: 20 uA into the integrator's reference diode (its cascode, fixed sources, replica)
XMPI nb_int p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* every consumer's diode to VSS in power-down (nb_lna's too: it stops the replica MR)
XPDL nb_lna en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDS nb_sq en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDC nb_cmp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDD nb_dac en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDI nb_int en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- LNA: replica loop holding M1's current ---------------------------------------------
* MR, MR2: a 1/58 replica of the LNA's cascode (M1, M2 of lna_core), so that MR's drain
* sits where M1's does and MR's current times 58 is M1's (55.7 to 56.3 over the four
* corners, lna bench operating points; 58 less the drop on Ls's series loss). MR is one
* 5 um / 0.13 um finger like M1's and MB's; its gate is nb_lna, which is M1's gate at DC
* (RB carries no DC current). MR2 is M2 / 58: 2.07 um / 0.13 um, gate on VDD as M2's, so
* MR's drain dr follows M1's drain (35 to 40 mV under it at every corner).
XMR dr nb_lna vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMR2 q vdd dr vss sg13_lv_nmos w=2.07u l=0.13u ng=1 as=0.70p ad=0.70p ps=4.82u pd=4.82u
* MD: pMOS diode that takes the replica's current, 11 units of 8 um / 0.5 um: wide, so its
* Vsg stays low and q (MR2's drain) keeps MR2 saturated at slow_cold (q 0.56 V, MR2 50 mV
* above Vdsat), standing in for the LNA's load, which drops only 0.3 V. Short (0.5 um) for
* the loop's second pole: q's pole is MD's gm over the gates of MD and MDC. Units of 16 um /
* 1 um for MD and MDC (same W/L; the LNA's current moved by 0.2 % or less) left 51.7 to 57.1
* degrees of phase margin (bias_loop bench at the four corners on a patched copy,
* 2026-12-21; the planted fault bias_mirror_long).
XMD q q vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=11 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MDC: 3 units of MD, so it sources 3/11 of the replica's current into k.
XMDC k q vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MS1, MS2: two MN0 units (4 um / 1 um) in series on MN0's gate sink IREF/2 = 25 uA from k.
* k balances where 3/11 of the replica's current is 25 uA: 91.7 uA in MR, M1 at 5.2 mA.
* In series rather than one unit, so the sink's own drain (k, 0.54 to 0.95 V over the
* corners, against MN0's 0.47 to 0.56 V) moves its current less: the replica current stays
* within 89 to 96 uA over the four corners.
XMS1 k n0 ms vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 ms n0 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MPO: sources the LNA replica diode MB's current (88 to 112 uA) into nb_lna, gate on k:
* more replica current raises k and turns MPO down (the loop's one inversion). 11 units as
* MD, so that k sits near q and MDC and MD see the same Vds.
XMPO nb_lna k vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=11 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* CK: 0.15 pF (cap_cmim 10 x 10 um) from k to VDD, beside MPO's and MDC's gates: k is the
* loop's one slow node (a step drawn from nb_lna settles without overshoot at typ,
* slow_cold and fast_hot, scratch transient), and the cap holds MPO's Vsg on a supply step.
* The loop's dominant pole is at k, most of it from MPO's own gate: phase margin 72.0 to
* 76.1 degrees, unity gain at 57 to 70 MHz (bias_loop bench, four corners, 2026-12-21);
* without CK 69.7 to 72.9 degrees at 78 to 95 MHz (scratch runs of that deck), so CK is
* for the supply step more than for the margin.
XCK k vdd cap_cmim w=10u l=10u
* k to VDD in power-down (on while en_q is low): MPO off
XPUK k en_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- nb_sq start-up: a switched replica of the squarer's bias path, for a time after EN
* nb_sq alone is the 50 uA mirror XMPS into the squarer's port: RSU (5 kOhm) and its diode MBT,
* with the four 400 fF gate capacitors behind 10 kOhm each. Seen from nb_sq that is about
* 7 kOhm to some 1.7 pF, an 11 to 14 ns time constant, and nb_sq took 58 to 69 ns to settle
* within 1 % (bias_block bench, 2026-12-20). For the first 41 to 55 ns after EN (the window
* below) XSW ties nb_sq to REP, two more copies of the squarer's bias path (RSU, MBT) fed by
* two more copies of XMPS. Three equal currents into three equal loads keep nb_sq's final
* value (the copies are the same devices at the same current and the same drain voltage: no
* new headroom limit, REP at the end of the window within 4 mV of nb_sq's final value at the
* four corners, scratch runs of the bias_block deck, 2026-12-21) while nb_sq's resistance
* falls three-fold, so the gate capacitors charge about three times faster. At the end of
* the window XSW opens first, with nb_sq settled, and only then do the copies turn off: the
* mirror alone holds nb_sq from there, as before, with no step (the opening pass lifts nb_sq
* by at most 8.4 mV for 0.3 ns, at fast_hot; nb_sq within 1 % 40 to 48 ns after EN,
* bias_block bench, 2026-12-21). No current is left after the window: the squarer's
* DC current, noise and nb_sq's value are the mirror's as before.
* Two copies, not more: each copy hangs 5 units on p0 during the window; with two, p0 is
* within 1 % in 11.5 to 14 ns after EN (7 ns without); with four, nb_sq was no faster at
* typical (48 ns) and p0 took 16 to 19 ns. With two the block draws 100 to 140 uA more 30 to
* 40 ns after EN and nothing more after the window (scratch runs of the bias_block deck).
* A time-limited current boost alone (no replica) or a buffer amplifier onto nb_sq did not
* meet the 60 ns (notes/bias-nb-sq-settling.md).
* XSR: passes p0 to the copies' gate line pr while w1 is high (the window, and power-down,
* where p0 is at VDD); 4 um, because with 1 um pr lagged p0 and held p0 up at the start.
* Opens with XSW at the window's end: pr then floats with the copies still on, and XPUR
* (gate w2, which falls 3 to 26 ns later over the corners) pulls pr to VDD; the pass is
* open before the pull-up conducts, so no path from VDD into p0. XPUR2 holds pr at VDD in
* power-down.
XSR pr w1 p0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPUR pr w2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPUR2 pr en_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XMPR: two copies of XMPS (10 units of 2 um / 1 um, 100 uA) into REP
XMPR rep pr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XRR, XMBR: two copies of the squarer's RSU (rppd 0.5 um x 9.6 um) and MBT (5.3 um /
* 0.13 um diode), the same devices, so REP sits where nb_sq settles at every corner
XRR rep repl vss rppd w=0.5u l=9.6u m=2
XMBR repl repl vss vss sg13_lv_nmos w=5.3u l=0.13u ng=1 m=2 as=1.8p ad=1.8p ps=11.3u pd=11.3u
* XSW: pMOS pass from REP to nb_sq, on while s is low; 4 um / 0.13 um passes 0.67 to 0.82 V
* with its gate at VSS. It carries current only while nb_sq and REP differ. In power-down
* both sides are at VSS (XPDS, and no current into REP).
XSW nb_sq s rep vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Window timer: XMPT (one unit from p0, 10 uA) charges CT (0.79 pF, cap_cmim 23 x 23 um)
* from EN on, 11 to 15 mV/ns over the corners; XPDT holds CT at VSS in power-down (2 um,
* so that a short EN low resets it too). XMPT's current stops once t reaches VDD.
XMPT t p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCT t vss cap_cmim w=23u l=23u
XPDT t en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* w1 = not t, threshold skewed low (nMOS 2 um, pMOS 0.5 um): falls 41 to 55 ns after EN and
* ends the window; s = not w1 opens XSW
XT1N w1 t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT1P w1 t vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT3N s w1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT3P s w1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* w2 = not t, threshold skewed high (nMOS 0.5 um / 2 um, pMOS 2 um): falls after w1 and
* turns the copies off through XPUR
XT2N w2 t vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2P w2 t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias
