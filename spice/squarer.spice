* squarer: MOS Gilbert cell used as a squarer, driven single-ended from sq_in.
* Both multiplier ports take sq_in through coupling capacitors; the other inputs sit at
* AC ground. Output: ion - iop = (I1 - I2) * (gm/Id)u / 2 * v^2: ion sinks more with the
* pulse, so the integrator's vip - vin rises for a '1'; the common part (the driven lower device's linear current and its own square)
* reaches iop and ion alike and cancels in vip - vin.
* iop/ion are the low-impedance inputs of the integrator's folded cascode, held near
* VDD - 0.3 V; this block only sinks current from them. DC imbalance from mismatch is
* removed by the integrator's auto-zero every cycle.
* No tail: the lower pair's sources sit at VSS. Under the quad's gate only the lower pair's
* Vds and the quad's Vgs remain, so the upper gate bias nb_sq stays at 0.67 to 0.82 V over
* the corners, within reach of the bias block's pMOS mirror at 1.08 V (with a tail it
* needed 1.2 V at slow_cold and starved the squarer; notes/squarer-bias-headroom.md).
* Headroom at slow_cold (1.08 V), sat bench of 2026-12-20: iop/ion at 0.86 V; lower pair
* Vds 0.25 V (Vdsat 0.13 V), quad Vds 0.61 V (Vdsat 0.12 V); the integrator's source MP keeps
* 0.22 V from VDD (Vdsat 0.15 V). Smallest margin over the four corners: 65 mV (MP at
* slow_cold); the squarer's own: 87 mV (lower pair at fast_hot).
* Bias: nb_sq takes 50 uA from the bias block; when the bias block pulls nb_sq to VSS every
* device here is off.
.subckt squarer sq_in iop ion nb_sq vdd vss

* --- bias --------------------------------------------------------------------------
* nb_sq's 50 uA enters the port (the upper gate bias), drops across RSU to nbl (the lower
* gate bias) and ends in MBT, the lower pair's replica diode.
* MBT: 5.3 um / 0.13 um, 1/6 of a lower device: 50 uA sets about 0.3 mA in each (0.23 to
* 0.30 mA over the corners: the lower pair's drains sit 0.3 V below MBT's)
XMBT nbl nbl vss vss sg13_lv_nmos w=5.3u l=0.13u ng=1 as=1.8p ad=1.8p ps=11.3u pd=11.3u
* RSU: 50 uA x 5.0 kOhm = 0.25 V (rppd, low temperature coefficient): with the quad's Vgs
* about the lower pair's, the lower pair's drains d1/d2 sit 0.25 V above VSS
XRSU nb_sq nbl vss rppd w=0.5u l=9.6u

* Bias resistors into the gates: 10 kOhm (rhigh 0.5 x 3.1 um). With 400 fF on every gate
* (coupling capacitor or AC ground) all four gates settle together with 4 ns, so the
* LNA's wake-up step on sq_in has died out well before the first calibration decision
* (design review R7); 40 MHz high-pass corner, far below the band.
XRL1 g1 nbl vss rhigh w=0.5u l=3.1u
XRL2 g2 nbl vss rhigh w=0.5u l=3.1u
XRU3 g3 nb_sq vss rhigh w=0.5u l=3.1u
XRU4 g4 nb_sq vss rhigh w=0.5u l=3.1u

* Coupling capacitors from sq_in: 400 fF (cap_cmim 16 x 16 um at 1.5 fF/um2) against about
* 40 to 60 fF of gate capacitance keeps about 90% of the signal at each port.
XCC1 sq_in g1 cap_cmim w=16u l=16u
XCC3 sq_in g3 cap_cmim w=16u l=16u
* AC grounds for the idle inputs: the same 400 fF, to VSS, so that each idle gate settles
* as its driven twin (100 Ohm at 4 GHz). Top plate (first) on VSS: every gate net is a
* bottom plate, so all four gates carry the same plate parasitics (layout/squarer.tcl).
XCG2 vss g2 cap_cmim w=16u l=16u
XCG4 vss g4 cap_cmim w=16u l=16u

* --- Gilbert core -------------------------------------------------------------------
* Lower pair M1 (driven) and M2 (idle), about 0.3 mA each: 32 um / 0.13 um, gm/Id about 12.
* L = 0.13 um: at 0.26 um the same density doubles the gate capacitance behind the 400 fF
* coupling capacitor and halved the conversion (notes/squarer-gate-capacitance.md).
XM1 d1 g1 vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=5.44p ad=5.44p ps=20.7u pd=20.7u
XM2 d2 g2 vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=5.44p ad=5.44p ps=20.7u pd=20.7u
* Upper quad, 0.15 mA each at balance: 24 um / 0.13 um, moderate inversion
* (gm/Id about 14): sets the conversion (gm/Id)u/2 and the noise gm.
* M3, M6 gates take sq_in (g3); M4, M5 gates are the idle inputs (g4).
* iop collects M4 and M6; ion collects M3 and M5.
XM3 ion g3 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM4 iop g4 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM5 ion g4 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM6 iop g3 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u

.ends squarer
