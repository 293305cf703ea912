* lna: the LNA with its band-pass LC-ladder input match and lumped inductors around the
* drawn core lna_core (parent, not listed in the library; decks .include it).
* Ladder (the design's technique, "A 0.18 um CMOS UWB Wireless Transceiver for Medical
* Sensing Applications", section 3.3.1): the low-pass prototype's shunt element becomes the
* parallel L2 || C2, its series element the gate's series resonator (Lg + Ls, CC in series
* with Cgs, real part gm Ls / Cgs). C1 in series at RFIN blocks DC and, with L2, steps the
* 50 ohm source up toward the gate loop's real part.
* C1, L2, C2, Lg, Ls and Ll come from a search (Nelder-Mead, scratch script, 2026-12-21)
* over the lna bench's decks at the four corners typ, slow_cold, slow_hot and fast_hot, on
* the extracted cores with their fingers merged (layout/lna_core.tcl and, as the load, the
* tailless squarer of layout/squarer.tcl), RG included: the highest lowest-corner
* pulse_gain_db (the monocycle's energy gain, which Q10 follows) within the architecture's
* LNA budget (gain_min >= 20 dB and S11 <= -10 dB at typ, >= 17 dB and <= -8 dB at every
* corner), with 0.5 dB of margin on each, and Ls >= 0.3 nH (the search ended on that bound).
* lna and noise benches with these values (signoff sim, 2026-12-21), typ / slow_cold /
* slow_hot / fast_hot: gain_min_db 23.79 / 24.25 / 22.74 / 22.61, s11_max_db -10.53 / -10.34
* / -10.48 / -11.13, pulse_gain_db 28.43 / 29.39 / 26.77 / 26.69, nf_db 1.98 / 1.70 / 2.35 /
* 2.36, gd_4g_ps 186 / 193 / 182 / 174. The gain peaks near 3.1 GHz and falls about 10 dB to
* 5.0 GHz: the pulse's energy lies on both sides of 4 GHz and the core's gain is higher low.
* The ladder before it, searched on the core of one device a finger, gave S11 up to -8.1 dB
* on the merged cores (notes/lna-merged-core-retune.md); on that netlist this one gives S11
* up to -6.3 dB: the ladder goes with the merged netlist that the sign-off simulates.
* Every inductor is a lumped L with a series R for Q = 10 at 4 GHz: R = 2*pi*4e9*L/10.
* sq_in is the LNA output that drives the squarer.
.subckt lna rfin sq_in nb_lna vdd vss

* C1: series DC block at RFIN, 1.80 pF (cap_cmim 34.6 x 34.6 um; outside the drawn core)
XC1 rfin n1 cap_cmim w=34.6u l=34.6u
* L2 || C2: the ladder's shunt resonator at n1 (3.52 nH, 0.18 pF; alone it resonates at
* 6.3 GHz, below which L2 with C1 lifts the source's 50 ohm)
L2 n1 n2 3.52n
RL2 n2 vss 8.85
XC2 n1 vss cap_cmim w=11.0u l=11.0u
* Lg: gate inductor, 4.64 nH, into the core's coupling capacitor
LG n1 n3 4.64n
RLG n3 n6 11.66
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
* Ls: degeneration inductor, 0.300 nH: sets the input's real part gm Ls / Cgs
LS src n4 0.300n
RLS n4 vss 0.754
* Ll: shunt-peaking inductor, 10.27 nH from vdd to the load resistor; resonates the
* output's capacitance (cascode drain, squarer input, the drawn wiring) near the band's
* low edge. Its series R (25.8 ohm) with RL drops 0.18 V at DC: sq_in sits at 0.64 V at
* slow_hot, where the cascode keeps 67 mV above its Vdsat (scratch operating point).
LL vdd n5 10.27n
RLL n5 pk 25.81

XCORE in src pk sq_in nb_lna vdd vss lna_core
.ends lna
