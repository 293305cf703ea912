* lna: the LNA with its band-pass LC-ladder input match and lumped inductors around the
* drawn core lna_core (parent, not listed in the library; decks .include it).
* Ladder (the design's technique, "A 0.18 um CMOS UWB Wireless Transceiver for Medical
* Sensing Applications", section 3.3.1): the low-pass prototype's shunt element becomes the
* parallel L2 || C2, its series element the gate's series resonator (Lg + Ls, CC in series
* with Cgs, real part gm Ls / Cgs). C1 in series at RFIN blocks DC and, with L2, steps the
* 50 ohm source up toward the gate loop's real part.
* C1, L2, C2, Lg, Ls and Ll come from a search (Nelder-Mead, scratch script, 2026-12-20)
* over the lna bench at the four corners typ, slow_cold, slow_hot and fast_hot, on the
* extracted core of layout/lna_core.tcl with RG: the highest lowest-corner pulse_gain_db
* (the monocycle's energy gain, which Q10 follows), with gain_min >= 22 dB and
* S11 <= -12 dB at every corner and Ls >= 0.3 nH. The first cut's values, searched on
* the schematic (gain_min 24.5 to 26.2 dB there), gave 22.4 to 24.2 dB and S11 up to
* -11.5 dB on the extracted core (notes/lna-extracted-gain-loss.md).
* Every inductor is a lumped L with a series R for Q = 10 at 4 GHz: R = 2*pi*4e9*L/10.
* sq_in is the LNA output that drives the squarer.
.subckt lna rfin sq_in nb_lna vdd vss

* C1: series DC block at RFIN, 1.92 pF (cap_cmim 35.8 x 35.8 um; outside the drawn core)
XC1 rfin n1 cap_cmim w=35.8u l=35.8u
* L2 || C2: the ladder's shunt resonator at n1 (1.97 nH, 0.333 pF; alone it resonates at
* 6.2 GHz, below which L2 with C1 lifts the source's 50 ohm)
L2 n1 n2 1.97n
RL2 n2 vss 4.95
XC2 n1 vss cap_cmim w=14.9u l=14.9u
* Lg: gate inductor, 3.05 nH, into the core's coupling capacitor
LG n1 n3 3.05n
RLG n3 n6 7.67
* RG: the drawn gate's resistance, 1.08 ohm at 25 C, in series with the gate. Extraction
* is capacitance only, so it is computed here from layout/lna_core.tcl; in series with CC
* it acts as if at M1's gate (RB's 3 kOhm to the bias is the only other branch there).
* M1: n = 58 fingers, W = 5 um, L = 0.13 um, each contacted at both ends; salicided n+
* GatPoly Rsh = 7.0 ohm/sq, Cont on GatPoly 15 ohm, Via1 to Via4 9 ohm a cut, Metal1
* 0.110 and Metal2 0.088 ohm/sq (SG13G2 process specification, typical values).
*   fingers, distributed, fed at both ends: Rsh W / (12 L n)              = 0.387 ohm
*   poly necks, 0.07 um of 0.13 um poly between each head and the active:
*     Rsh (0.07/0.13) / 2 ends / n                                         = 0.032 ohm
*   one Cont and one Via1 on each head: (15 + 9) / 2 ends / n              = 0.207 ohm
*   gate bars along both rows of heads, Metal2 1.695 um wide over 29.6 um with the
*     generator's Metal1 bar 0.21 um wide beside it (1.40 ohm each bar), fed from the
*     ring's left side, loaded evenly: 1.40 / 3, the two bars in parallel  = 0.233 ohm
*   Via2 + Via3 + Via4 stack under CC's bottom plate, 136 cuts a layer:
*     3 x 9 / 136                                                          = 0.199 ohm
*   CC's Metal5 plate to the stack, about 0.4 um of an 8.5 um wide plate    = 0.02 ohm
*   sum                                                                    = 1.08 ohm
* tc1: the salicided poly's 3100 ppm/K (the metals' 3500 ppm/K are a quarter of it).
RG n6 in 1.08 tc1=3.1e-3
* Ls: degeneration inductor, 0.312 nH: sets the input's real part gm Ls / Cgs
LS src n4 0.312n
RLS n4 vss 0.784
* Ll: shunt-peaking inductor, 7.26 nH from vdd to the load resistor; resonates the
* output's capacitance (cascode drain, squarer input, the drawn wiring) in the band
LL vdd n5 7.26n
RLL n5 pk 18.25

XCORE in src pk sq_in nb_lna vdd vss lna_core
.ends lna
