* supply: the macro's own supply network between VDD and VSS (architecture, Supply and
* package): decoupling for every block but the LNA, a resistor leg that damps the package's
* supply resonance, and the join of the second VSS pad. A leaf cell of lumped kit devices,
* not drawn yet (cap_cmim and rsil; its area is estimated below).
* Ports:
*   vdd    the macro's VDD (its pad VDD; the LNA has a pad of its own, vdd_lna, whose
*          decoupling sits in spice/lna.spice)
*   vss    the macro's VSS (pad VSS), shared with the LNA
*   vss2   the second VSS pad
* The package (each pad through 1 nH and 0.2 ohm) puts 1.5 nH and 0.3 ohm in VDD's loop:
* 1 nH of VDD's wire and the two VSS wires in parallel, the latter shared with the LNA's own
* loop (spice/lna.spice). With the undamped capacitance alone (CU here, the LNA's CDL) the
* two loops ring together near 1.1 GHz: |Z| between vdd and vss peaks at 105 ohm (the lna
* bench with both damping legs taken out, scratch, typ, 2026-12-21; without a leg Q <= 1
* would take L / R^2 = 17 nF). RD + CD make the supply a resistive source of about
* sqrt(L / CD) = 2.2 ohm from a few hundred MHz up: the peak falls to 2.9 ohm at 270 MHz at
* typ, 2.8 to 3.1 ohm over the four corners (the lna bench's zsup_peak_ohm, signoff sim,
* 2026-12-21).
* Area (MIM at 1.5 fF/um2, cap_cmim of 30 x 30 um each): CU 15 and CD 221 units, 0.21 mm2,
* plus RD's 20 x 5.6 um. No MOS capacitance: no gate leakage in power-down.
.subckt supply vdd vss vss2

* VSS2 joins VSS on the macro's TopMetal2 rail: an estimate (no floorplan yet) of 100 um of a
* 30 um wide rail at 11 mOhm/sq (the kit's extraction table)
RJSS vss2 vss 0.037

* CU: 20.3 pF undamped, spread over the blocks as their local decoupling (comparator latch,
* dump, integrator, controller and pin gates draw their fast edges from it)
XCU vdd vss cap_cmim w=30u l=30u m=15

* RD + CD: the damping leg, 2.4 ohm in series with 299 pF. RD is about sqrt(L / CD) for the
* loop's 1.5 nH; the least impedance peak of the lumped loop (20 pF undamped, 300 pF in the
* leg; a scratch calculation) wants 2.45 ohm, and the optimum is broad: RD's rsil spread
* over the corners (2.3 to 3.2 ohm, slow_hot highest) moves the peak by 0.3 ohm (zsup
* above). rsil 20 x 5.6 um: 7 ohm/sq over 0.28 square plus two heads of 0.23 ohm at 20 um
* width. It carries no DC current.
XRD vdd nd vss rsil w=20u l=5.6u
XCD nd vss cap_cmim w=30u l=30u m=221
.ends supply
