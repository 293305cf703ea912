* lna_core: the drawn core of the LNA (inductors are lumped outside, in lna.spice).
* Inductively degenerated nMOS cascode with a shunt-peaked load; the input match is the
* band-pass LC ladder of "A 0.18 um CMOS UWB Wireless Transceiver for Medical Sensing
* Applications", section 3.3.1, completed in the parent lna.spice.
* Ports:
*   in      gate side of the gate inductor Lg (ladder output)
*   src     source of the input device, to the degeneration inductor Ls
*   pk      top of the load resistor, to the shunt-peaking inductor Ll from vdd
*   out     cascode drain = LNA output (sq_in in the parent)
*   nb_lna  bias input: 100 uA sourced by the bias block into the replica diode MB
* Power-down: the bias block pulls nb_lna to VSS; MB and, through RB, M1 turn off, so the
* only path from vdd (Ll, RL, M2, M1) stops at M1: leakage only. The cascode gate sits on
* vdd itself, so no divider conducts.
.subckt lna_core in src pk out nb_lna vdd vss

* --- bias -----------------------------------------------------------------------------
* MB: replica of M1 at 1/58 (one 5 um finger against 58): 100 uA -> about 5.1 mA in M1 at
* typical. Same L and finger width as M1 so the ratio holds over corners; drawn with M1's
* finger geometry (both gate ends contacted), orientation and y, 6 um from its last finger.
XMB nb_lna nb_lna vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* RB: about 3.0 kOhm (rppd 0.5 x 5.5 um) from the replica into the gate. With the
* replica's 1/gm (about 1 kOhm) and CC + Cgs (about 1.6 pF) the gate settles with a 6 ns
* time constant (1 % of the final current 42 ns after a bias step from off, scratch
* transient at typ), short against the 10-cycle bias wait (R7); its noise current adds about
* 0.15 dB of NF (the gate node sees under 80 ohm at 4 GHz).
XRB g nb_lna vss rppd w=0.5u l=5.5u
* CC: gate coupling capacitor, 1.2 pF (cap_cmim 28.3 x 28.3 um). L2 in the ladder holds
* the ladder side at 0 V DC, so the gate needs its own DC level. In series with Cgs it is
* part of the gate's series resonator; kept at 1.2 pF for the bias settling above.
XCC in g cap_cmim w=28.3u l=28.3u

* --- cascode ---------------------------------------------------------------------------
* M1: input device, 290 um / 0.13 um, 58 fingers of 5 um (short fingers keep the gate
* resistance low: 1.08 ohm computed from the drawn gate, every finger contacted at both
* ends; it stands as RG in spice/lna.spice, as extraction is capacitance only). 5.1 mA
* puts it at 18 uA/um, moderate inversion: gm about 56 mS, gate capacitance about 0.37 pF
* (1.27 fF/um), fT about 24 GHz. Cgs with CC and Lg + Ls is the ladder's series resonator;
* gm Ls / Cgs sets the gate loop's real part near 50 ohm.
XM1 dm g src vss sg13_lv_nmos w=290u l=0.13u ng=58 as=56.6p ad=55.1p ps=322.64u pd=312.04u
* M2: cascode, 120 um / 0.13 um, 24 fingers of 5 um, gate on vdd (no bias network, off
* with M1 in power-down). About 0.4 of M1's width: enough that M1 keeps Vds >= 0.3 V at
* slow_cold, small enough that its drain (the output) stays light. Isolates the input
* from the tuned output (low Cgd feedback).
XM2 out vdd dm vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u

* --- shunt-peaked load -----------------------------------------------------------------
* RL: 44.5 ohm, two rsil strips of 8 x 24.2 um in series (22.3 ohm each: 7 ohm/sq over
* 3.02 squares plus 2 x 0.56 ohm of head). With Ll (10.27 nH and its 25.8 ohm series
* loss, spice/lna.spice) across the output's capacitance it sets the load's Q; 0.37 V drops
* at DC with Ll's loss, so sq_in sits at 0.83 V at typ (0.64 V at slow_hot).
* Layout: the whole LNA current (5.1 mA at typ, about 6 mA at fast_hot) enters and leaves
* through RL's end contacts, 0.3 mA a contact at most (SG13G2 process specification,
* current densities). One 4 um strip has one row of 11 contacts a head (3.3 mA), so the
* drawn RL is 8 um wide (23 contacts, 6.9 mA), and as one 8 um strip would be 49.6 um
* long it is folded into two strips of half the length joined at their bottom heads (rlm).
XRL1 pk rlm vss rsil w=8u l=24.2u
XRL2 rlm out vss rsil w=8u l=24.2u

* --- supply decoupling -----------------------------------------------------------------
* CDEC: 2 pF from vdd to vss at the core: the AC ground of the cascode gate and of the
* peaking inductor's supply end. Drawn as two cap_cmim of 25.8 x 25.8 um (m=2, the same
* 1332 um2 as one 36.5 um square): the kit's Magic generator bounds a MIM side at 30 um,
* where a wider Metal5 plate would need slits (the kit's rule Slt.c: 30 um).
XCDEC vdd vss cap_cmim w=25.8u l=25.8u m=2

* Wire capacitances come from the extraction of layout/lna_core.tcl (capacitance only);
* the estimated cw_* loads of the schematic before layout are gone.
.ends lna_core
