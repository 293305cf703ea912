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
* typical. Same L and finger width as M1 so the ratio holds over corners.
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
* resistance low: about 0.6 ohm estimated for 58 fingers contacted at both ends). 5.1 mA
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
* RL: 44.5 ohm (rsil 4 x 24.2 um, 4 um wide for 6 mA at fast_hot). With Ll (6.4 nH, 16 ohm
* series loss) across the output's 0.24 pF it sets the load's Q near 2 (resonance near
* 4.1 GHz) over 3.1 to 5.0 GHz; only 0.31 V drops at DC, so sq_in sits near 0.89 V.
XRL pk out vss rsil w=4u l=24.2u

* --- supply decoupling -----------------------------------------------------------------
* CDEC: 2 pF (cap_cmim 36.5 x 36.5 um) from vdd to vss at the core: the AC ground of the
* cascode gate and of the peaking inductor's supply end.
XCDEC vdd vss cap_cmim w=36.5u l=36.5u

* --- estimated wire capacitance before layout (to vss) --------------------------------
* in: pad of the Lg connection and the CC top plate feed, about 40 um of wide metal
cw_in in vss 15f
* g: gate bus over 58 fingers (about 60 um) and CC bottom plate edge
cw_g g vss 25f
* src: source bus and the Ls connection, wide metal about 60 um
cw_src src vss 20f
* dm: short drain-source strap between M1 and M2
cw_dm dm vss 15f
* out: drain bus, the RL end and the route to the squarer's coupling capacitors
cw_out out vss 30f
* pk: RL's other end to the Ll connection
cw_pk pk vss 10f
.ends lna_core
