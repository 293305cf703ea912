* squarer: MOS Gilbert cell used as a squarer, driven single-ended from sq_in.
* Both multiplier ports take sq_in through coupling capacitors; the other inputs sit at
* AC ground. The lower pair has a tail, so the single-ended drive leaves no common-mode
* current at the outputs.
* Output: iop - ion = -(I1 - I2) * (gm/Id)u / 2 * v^2 (iop falls with the pulse, so the
* integrator's vip rises for a '1'). DC imbalance from mismatch is removed by the
* integrator's auto-zero every cycle.
* Bias: nb_sq takes 50 uA from the bias block; when the bias block pulls nb_sq to VSS every
* device here is off.
.subckt squarer sq_in iop ion nb_sq vdd vss

* --- bias --------------------------------------------------------------------------
* nb_sq's 50 uA enters the port (the upper gate bias), drops across RSU to nbl (the lower
* gate bias), across RST to nbt and ends in the tail replica diode MBT.
* MBT: tail replica at 1/20 of MT (2 um vs 40 um)
XMBT nbt nbt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* RST: 50 uA x 2.3 kOhm = 0.12 V: about the tail's Vds (M1, M2 run near MBT's current
* density, so their Vgs is about MBT's and the tail node sits about 0.1 V above VSS)
XRST nbl nbt vss rhigh w=1u l=1.3u
* RSU: 50 uA x 1.6 kOhm = 0.08 V more for the upper gates; with the upper devices' lower
* current density this leaves the lower pair about 0.15 V of Vds and the upper quad 0.3 V
XRSU nb_sq nbl vss rhigh w=2u l=1.8u

* Bias resistors into the gates: 10 kOhm (rhigh 0.5 x 3.1 um). With 400 fF on every gate
* (coupling capacitor or AC ground) all four gates settle together with 4 ns, so the
* LNA's wake-up step on sq_in has died out well before the first calibration decision
* (design review R7); 40 MHz high-pass corner, far below the band. At 40 kOhm and 1 pF on
* the idle gates the zero-level still moved by 20 LSB at the first decision (see notes).
XRL1 g1 nbl vss rhigh w=0.5u l=3.1u
XRL2 g2 nbl vss rhigh w=0.5u l=3.1u
XRU3 g3 nb_sq vss rhigh w=0.5u l=3.1u
XRU4 g4 nb_sq vss rhigh w=0.5u l=3.1u

* Coupling capacitors from sq_in: 400 fF (cap_cmim 16 x 16 um at 1.5 fF/um2) against about
* 30 fF of gate capacitance keeps 93% of the signal.
XCC1 sq_in g1 cap_cmim w=16u l=16u
XCC3 sq_in g3 cap_cmim w=16u l=16u
* AC grounds for the idle inputs: the same 400 fF, to VSS, so that each idle gate settles
* as its driven twin (100 Ohm at 4 GHz)
XCG2 g2 vss cap_cmim w=16u l=16u
XCG4 g4 vss cap_cmim w=16u l=16u

* --- Gilbert core -------------------------------------------------------------------
* Lower pair M1 (driven) and M2 (idle), about 0.4 mA each: 20 um / 0.13 um, gm/Id about 10.
* The tail keeps their sum constant, so sq_in's linear term leaves iop/ion as a pure
* difference: without it, about 0.27 mA of 4 GHz common-mode current a side at 100 mV
* swung the integrator nodes by 0.1 V.
XM1 d1 g1 s vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=12.5u pd=12.5u
XM2 d2 g2 s vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=12.5u pd=12.5u
* Tail: 40 um / 0.13 um, 20 times MBT; it runs at Vds of about 0.1 V against MBT's Vgs, so it
* carries about 0.8 mA at typical rather than 1 mA (headroom under the loads)
XMT s nbt vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=44u pd=44u
* Upper quad, 0.25 mA each at balance: 24 um / 0.13 um, moderate inversion
* (gm/Id about 10, 2.6 mS each): sets the conversion (gm/Id)u/2 and the noise gm. L = 0.26 um
* (for output resistance) left the devices in triode at 0.57 V on iop/ion (see notes).
* M3, M6 gates take sq_in (g3); M4, M5 gates are the idle inputs (g4).
* iop collects M4 and M6; ion collects M3 and M5: iop falls with v^2.
XM3 ion g3 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM4 iop g4 d1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM5 ion g4 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u
XM6 iop g3 d2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=14.5u pd=14.5u

* Estimated wire capacitance before layout
cw_g1 g1 vss 8f
cw_g3 g3 vss 12f
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_s s vss 10f
.ends squarer
