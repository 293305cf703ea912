* lna: the LNA with its band-pass LC-ladder input match and lumped inductors around the
* drawn core lna_core (parent, not listed in the library; decks .include it).
* Ladder (the design's technique, "A 0.18 um CMOS UWB Wireless Transceiver for Medical
* Sensing Applications", section 3.3.1): the low-pass prototype's shunt element becomes the
* parallel L2 || C2, its series element the gate's series resonator (Lg + Ls, CC in series
* with Cgs, real part gm Ls / Cgs). C1 in series at RFIN blocks DC and, with RFIN's bond wire
* (1 nH, architecture, Supply and package), is the ladder's first series resonator; with L2
* it steps the 50 ohm source up toward the gate loop's real part. The VSS wires (two, shared
* with the macro) carry the input loop's return: the LNA's own decoupling (below) keeps its
* drain current off them, so they add about 0.5 nH to the input loop, not to Ls.
* C1, L2, C2, Lg, Ls and Ll come from a search (Nelder-Mead over their logarithms, scratch
* script, 2026-12-21) over the lna bench's circuit at the four corners typ, slow_cold,
* slow_hot and fast_hot, on the package and supply network as benches/lna.sp has them
* (RFIN's wire before C1, the LNA on its own VDD pad with the decoupling below, the squarer
* on the macro's VDD with spice/supply.spice, two VSS pads), on the extracted cores with
* their fingers merged (layout/lna_core.tcl and, as the load, the tailless squarer of
* layout/squarer.tcl), RG included: the highest lowest-corner pulse_gain_db (the monocycle's
* energy gain, which Q10 follows) within the architecture's LNA budget (gain_min >= 20 dB
* and S11 <= -10 dB at typ, >= 17 dB and <= -8 dB at every corner), with 0.5 dB of margin
* on each, mu_min >= 1.03 at every corner, and Ls >= 0.3 nH (the search ended on that
* bound again). Two runs: the first on a variant with two VDD pads shared by the LNA
* (lowest-corner pulse_gain_db 26.63 dB), the second from its end on this network (26.57).
* The ladder searched before the package (C1 1.80 pF, L2 3.52 nH, C2 0.18 pF, Lg 4.64 nH,
* Ls 0.30 nH, Ll 10.27 nH, found on an ideal supply) gives S11 up to -4.8 dB on the package
* (scratch run on this network, 2026-12-21; notes/lna-package-ladder-retune.md).
* lna and noise benches with these values (signoff sim, 2026-12-21), typ / slow_cold /
* slow_hot / fast_hot: gain_min_db 23.82 / 24.37 / 22.69 / 22.60, s11_max_db -10.48 / -10.58
* / -10.63 / -10.23, pulse_gain_db 28.37 / 29.39 / 26.57 / 26.63, nf_db 1.97 / 1.67 / 2.33 /
* 2.38, mu_min 1.055 / 1.047 / 1.062 / 1.070 (each at 20 GHz, the sweep's top: there sq_in is
* nearly a pure capacitance and mu tends to 1 / |S22|), gd_4g_ps 194 / 200 / 190 / 184. The
* gain peaks near 3.1 GHz and falls about 10 dB to 5.0 GHz: the pulse's energy lies on both
* sides of 4 GHz and the core's gain is higher low.
* Every inductor is a lumped L with a series R for Q = 10 at 4 GHz: R = 2*pi*4e9*L/10.
* sq_in is the LNA output that drives the squarer.
.subckt lna rfin sq_in nb_lna vdd vss

* C1: series DC block at RFIN, 1.40 pF (cap_cmim 30.5 x 30.5 um; outside the drawn core).
* With RFIN's bond wire (1 nH, in the package) it is the ladder's first series resonator,
* 4.25 GHz.
XC1 rfin n1 cap_cmim w=30.5u l=30.5u
* L2 || C2: the ladder's shunt resonator at n1 (3.63 nH, 0.41 pF; alone it resonates at
* 4.1 GHz)
L2 n1 n2 3.63n
RL2 n2 vss 9.12
XC2 n1 vss cap_cmim w=16.5u l=16.5u
* Lg: gate inductor, 4.24 nH, into the core's coupling capacitor
LG n1 n3 4.24n
RLG n3 n6 10.66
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
* Ll: shunt-peaking inductor, 10.65 nH from vdd to the load resistor; resonates the
* output's capacitance (cascode drain, squarer input, the drawn wiring) near the band's
* low edge. Its series R (26.8 ohm) with RL drops 0.38 V at DC at typ (0.46 V at slow_hot,
* where rsil is higher): sq_in sits 0.62 V above the macro's VSS at slow_hot, where the
* cascode M2 keeps 47 mV above its Vdsat (the model's vdss at the lna bench's operating
* point, scratch print, 2026-12-21; 52 mV with the ladder before the package).
LL vdd n5 10.65n
RLL n5 pk 26.77

* --- the LNA's own supply: decoupling next to the core ---------------------------------
* vdd here is the LNA's own pad (vdd_lna at the top level; benches/package.spice): the
* macro's other blocks switch on VDD, and the LNA's load and cascode gate sit on this net.
* Its bond wire (1 nH) and the shared VSS wires (two, 0.5 nH) make a 1.5 nH, 0.3 ohm loop:
* with only the core's 2 pF the cascode gate and Ll's supply end see that inductance and the
* LNA oscillates near 3 GHz (design review H5; notes/lna-package-oscillation.md). CDL closes
* the drain and cascode loop on the macro, so no bond wire carries the LNA's RF current nor
* adds to the degeneration (design review I1); RDL + CDLD damp the loop's resonance with CDL.
* Lumped outside the drawn core, like C1; MIM, so no gate leakage in power-down.
* CDL: 20.3 pF, cap_cmim 30 x 30 um, m = 15 (2.0 ohm at 4 GHz)
XCDL vdd vss cap_cmim w=30u l=30u m=15
* RDL + CDLD: 4.4 ohm in series with 100 pF, about sqrt(1.5 nH / 100 pF) = 3.9 ohm: the
* impedance between vdd and vss peaks at 5.2 ohm near 550 MHz at typ, 4.9 to 5.6 ohm over
* the four corners (the lna bench's zlna_peak_ohm, signoff sim, 2026-12-21), where without
* this leg and spice/supply.spice's the LNA's and the macro's loops ring together at 64 ohm
* near 1.1 GHz (scratch, typ, 2026-12-21). RDL: rsil 10 x 5 um (7 ohm/sq over half a square
* plus two 0.45 ohm heads; 4.2 to 5.8 ohm over the corners); no DC current.
* Area: CDL and CDLD 89 units of 30 x 30 um, 0.08 mm2 of MIM.
XRDL vdd ndl vss rsil w=10u l=5u
XCDLD ndl vss cap_cmim w=30u l=30u m=74

XCORE in src pk sq_in nb_lna vdd vss lna_core
.ends lna
