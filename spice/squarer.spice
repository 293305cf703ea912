* squarer: MOS Gilbert cell used as a squarer, driven single-ended from sq_in.
* Both multiplier ports take sq_in through coupling capacitors; the other inputs sit at
* AC ground. The lower pair has a tail, so the single-ended drive leaves no common-mode
* current at the outputs.
* Output: iop - ion = -(I1 - I2) * (gm/Id)u / 2 * v^2 (ion sinks more with the pulse).
* iop/ion are the low-impedance inputs of the integrator's folded cascode, held at about
* VDD - 0.3 V (0.78 V at slow_cold); this block only sinks current from them. DC imbalance
* from mismatch is removed by the integrator's auto-zero every cycle.
* Bias: nb_sq takes 50 uA from the bias block; when the bias block pulls nb_sq to VSS every
* device here is off.
.subckt squarer sq_in iop ion nb_sq vdd vss

* --- bias --------------------------------------------------------------------------
* nb_sq's 50 uA enters the port (the upper gate bias), drops across RSU to nbl (the lower
* gate bias), across RST to nbt and ends in the tail replica diode MBT.
* MBT: tail replica at 1/16 of MT, same L
XMBT nbt nbt vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* RST: 50 uA x 5.2 kOhm = 0.26 V (rppd, low temperature coefficient): the lower pair runs
* at MBT's current density, so the tail node s sits about 0.26 V (less the lower pair's
* body effect) above VSS: the tail's Vds
XRST nbl nbt vss rppd w=0.5u l=12.6u
* RSU: another 0.26 V for the upper gates: the lower pair's Vds, with the quad's Vgs
* about the lower pair's
XRSU nb_sq nbl vss rppd w=0.5u l=10u

* Bias resistors into the gates: 10 kOhm (rhigh 0.5 x 3.1 um). With 400 fF on every gate
* (coupling capacitor or AC ground) all four gates settle together with 4 ns, so the
* LNA's wake-up step on sq_in has died out well before the first calibration decision
* (design review R7); 40 MHz high-pass corner, far below the band.
XRL1 g1 nbl vss rhigh w=0.5u l=3.1u
XRL2 g2 nbl vss rhigh w=0.5u l=3.1u
XRU3 g3 nb_sq vss rhigh w=0.5u l=3.1u
XRU4 g4 nb_sq vss rhigh w=0.5u l=3.1u

* Coupling capacitors from sq_in: 400 fF (cap_cmim 16 x 16 um at 1.5 fF/um2) against about
* 40 fF of gate capacitance keeps about 90% of the signal.
XCC1 sq_in g1 cap_cmim w=16u l=16u
XCC3 sq_in g3 cap_cmim w=16u l=16u
* AC grounds for the idle inputs: the same 400 fF, to VSS, so that each idle gate settles
* as its driven twin (100 Ohm at 4 GHz). Top plate (first) on VSS: every gate net is a
* bottom plate, so all four gates carry the same plate parasitics (layout/squarer.tcl).
XCG2 vss g2 cap_cmim w=16u l=16u
XCG4 vss g4 cap_cmim w=16u l=16u

* --- Gilbert core -------------------------------------------------------------------
* Lower pair M1 (driven) and M2 (idle), 0.4 mA each: 32 um / 0.26 um, MBT's density.
XM1 d1 g1 s vss sg13_lv_nmos w=32u l=0.13u ng=4 as=5.44p ad=5.44p ps=20.7u pd=20.7u
XM2 d2 g2 s vss sg13_lv_nmos w=32u l=0.13u ng=4 as=5.44p ad=5.44p ps=20.7u pd=20.7u
* Tail: 64 um / 0.26 um, 16 times MBT: 0.8 mA.
XMT s nbt vss vss sg13_lv_nmos w=128u l=0.13u ng=16 as=21.8p ad=21.8p ps=141u pd=141u
* Upper quad, 0.2 mA each at balance: 24 um / 0.13 um, moderate inversion
* (gm/Id about 12): sets the conversion (gm/Id)u/2 and the noise gm.
* M3, M6 gates take sq_in (g3); M4, M5 gates are the idle inputs (g4).
* iop collects M4 and M6; ion collects M3 and M5.
XM3 ion g3 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM4 iop g4 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM5 ion g4 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM6 iop g3 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u

.ends squarer
