* comparator: preamplified latched comparator with a switched-capacitor threshold
*
* vip, vin   integrator outputs (about 150 fF each to vss), common mode 0.35 to 0.8 V
* vth        threshold reference, a voltage referred to vss; one value for every corner
* cal        high during calibration: the threshold reference is vss, switches still toggle
* clk        reset while high, decides at the falling edge
* dump       the integrator's dump (full-swing logic); the threshold charge is set on its fall
* cmp        held decision, full-swing CMOS: 1 when (vip - vin) exceeds the threshold
* nb_cmp     20 uA sourced by the bias block into the diode MNB; pulled to vss in power-down
*
* Preamplifier: rail-to-rail by current steering, with the noise of the input pairs alone
* left at the input. An nMOS pair (MN1/MN2, cascoded) works above about 0.5 V of input
* common mode; a pMOS pair (MP1/MP2) works below, as it must at the integrator's common
* mode (0.38 to 0.43 V in bbnoise), into resistors whose outputs p1a/p1b drive a second
* nMOS pair (MS1/MS2) on the nMOS pair's own tail. The tail goes to whichever pair has the
* higher gates, so the resistor loads at op/om carry the same current at any common mode.
* The old preamp folded the pMOS pair through nMOS mirrors and fed the outputs from pMOS
* sources (a common-mode sense pair); those devices made about 60 % of its input-referred
* noise (note: "Comparator: what the preamp's noise was made of"). The outputs' bandwidth
* is set as the old cell's was (settle_pct in the block bench). Static, it isolates the
* latch: the latch's kick reaches vip/vin only through the cascodes.
* Latch: StrongARM, nMOS input, evaluates while clk is low (tail on clkb), precharged
* high while clk is high; an SR latch (NOR pair behind inverters) holds the decision
* between evaluations. The latch's own common-mode kick on the preamp outputs (tail and
* drains falling under the input pair) is cancelled by a capacitor to each output from
* ckc, an inverted clk that rises fast and falls as slowly as the latch precharges.
* In power-down (pdx high) the SR latch is held at cmp = 0, so the cell has one
* operating point and cmp is 0 until the first evaluation after wake-up (clk low with
* the bias back: with clk stopped low, that is when nb_cmp's current returns).
* Threshold: C_th (cap_cmim, 30 fF) from vip to a plate switched to the reference while
* dump is high and to vss when it is low; the plate leaves the reference about 0.25 ns
* after the dump falls, once the integrator's reset switch is open, injecting
* -C_th*V(ref) onto vip. Its reference is vth when cal is low and vss when cal is high.
* An identical C_th and identical switches sit on vin with the reference always vss.
* Junction areas follow the kit's formulas for the finger count given (as = ad for one
* finger: W x 0.34 um, perimeter 2 (W + 0.34 um)).

.subckt comparator vip vin vth cal clk dump cmp nb_cmp vdd vss

*** bias: all currents mirror from nb_cmp (20 uA); L = 1 um on the nMOS side for accuracy
* reference diode, 20 uA, W/L 8 (the nMOS tail below needs W/L 32 for a low saturation
* voltage)
XMNB  nb_cmp nb_cmp vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* shared nMOS tail, 4:1, 80 uA: W/L 32 so that it stays near saturation with tn at 0.1 V
* (tn sits at 0.09 to 0.16 V at 0.35 to 0.45 V input common mode, operating point)
XMN0  tn nb_cmp vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* sink for the pMOS bias diode, 1:2, 10 uA
XMNPB pb nb_cmp vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pMOS bias diode, 10 uA; L = 0.5 um like the pMOS tail it sets (W/L 8)
XMPB  pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pMOS tail, 14:1, 140 uA: the pMOS pair is the input at the receiver's common mode (the
* integrator's vcm, 0.38 to 0.43 V in bbnoise) and its gm sets the noise there. W/L 112 for
* the least saturation voltage: at 0.43 V and slow_cold the tail has 0.1 V and gives 88 uA
* (148 uA at fast_hot, operating point)
XMP0  tp pb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=8 as=12.7p ad=10.6p ps=73.64u pd=59.04u
* cascode-bias and vr keep-alive sources, 1:4, 2.5 uA each (see NC1/NC2 and MR)
XCBNS vcn pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRK  vr pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** power-down detector: pdx high only when nb_cmp carries no current; it holds the latch
* in precharge (see clkb), the SR latch at cmp = 0 (XSPD) and pb at vdd (XPBU). XMNE sinks
* 2.5 uA (1:8) when biased, far above the pull-up's sub-uA, so pdx sits near vss
XMNE  pdx nb_cmp vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak always-on pull-up (minimum width, L = 4 um): under 1 uA when active, none in power-down
XMPE  pdx vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pdxb = not pdx, minimum inverter (static: draws nothing)
XPIN  pdxb pdx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIP  pdxb pdx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* power-down: pdxb low pulls pb to vdd. Left to the diode, pb sat 0.16 V below vdd and the
* wide pMOS tail leaked through the pMOS pair and MR: idd_pd_na 1339 nA at fast_hot, 323
* with the pull-up (signoff sim cmp_block, 2026-12-21; 383 nA for the old cell).
* Active, pdxb is high and the device is off
XPBU  pb pdxb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*** preamplifier
* nMOS pair, the input above about 0.5 V of common mode: 40 uA a side near weak inversion
* (gm/I about 15 /V), W/L 70 for the gain with the loads' 0.45 V (preamp_gain_cm80 5.85 at
* slow_hot, 5.64 at fast_hot; signoff sim cmp_block, 2026-12-21), 2.8 um^2 a device
* against mismatch and 1/f noise.
* Cascoded, so its gate-drain overlap sees no gain: uncascoded, the old 6 um pair put
* about 22 fF a side on vip/vin (2.7 fF of overlap times a gain near 8, operating point,
* slow_hot, 0.6 V)
XMN1  xn1 vip tn vss sg13_lv_nmos w=14u l=0.2u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XMN2  xn2 vin tn vss sg13_lv_nmos w=14u l=0.2u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
* cascodes, shared by the nMOS pair and MS1/MS2, so they always carry half the tail:
* wide (weak inversion) for a low gate voltage, which keeps vcn 0.1 V under vdd at 0.8 V
* and slow_hot; their drain overlap adds to the output's capacitance
XNC1  om vcn xn1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XNC2  op vcn xn2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* cascode bias that follows the tail: vcn = tn + 2.5 uA x 60 kohm + Vgs of a diode about as
* dense as the cascodes: the pair keeps 0.11 V of Vds at 0.8 V and slow_hot, more elsewhere
XCBN  vcn vcn sbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRBN  sbn tn vss rppd w=0.5u l=116u
* pMOS pair, the input at the receiver's common mode: 44 to 74 uA a side (slow_cold to
* fast_hot at 0.4 V, operating point), gm/I about 15 /V, gm 0.94 mS a side at typical.
* Its drain noise is the largest share of the preamp's noise there (59 to 67 % at
* bbnoise's common mode, scratch .noise deck of the cell alone, 2026-12-21). L = 0.15 um
* keeps W and the overlap down for that gm; 3.6 um^2 a device, twice the old pair's area.
* Bodies on the tail (own n-well) against the body effect
XMP1  p1a vip tp tp sg13_lv_pmos w=24u l=0.15u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMP2  p1b vin tp tp sg13_lv_pmos w=24u l=0.15u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* its loads, about 3 kohm to vr: a gain of about 2.8 into p1a/p1b. Larger loads would lower
* their share of the noise (4kT/R against the pair's, 15 to 17 %) but need vr lower or p1
* higher, and p1 is capped by the pMOS pair's Vds at fast_hot (0.14 V of margin at 0.38 V)
XRPA  p1a vr vss rppd w=0.5u l=5.8u
XRPB  p1b vr vss rppd w=0.5u l=5.8u
* vr: a diode as dense as MS1/MS2 at the pMOS tail's current, so p1 = Vgs(MS) + about 0.2 V
* at every corner and tn lands near 0.1 to 0.16 V; common to both sides, its noise is
* common mode. XMRK keeps it alive at high common mode, where the pMOS pair is off
XMR   vr vr vss vss sg13_lv_nmos w=56u l=0.3u ng=4 as=14.8p ad=10.6p ps=86.12u pd=57.52u
* MS1/MS2: the pMOS path's nMOS pair on the shared tail (current steering). At low common
* mode p1 is above vip/vin and they take the tail; at high common mode the pMOS pair is off,
* p1 falls to vr and MN1/MN2 take it. The loads carry the tail's 80 uA at any common mode,
* so the outputs keep their level with no sense pair or current sources on them. Their
* noise reaches the input divided by the pMOS path's first gain (11 to 15 %)
XMS1  xn2 p1a tn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMS2  xn1 p1b tn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* neutralisation: the pMOS pair's drains swing about 2.8 times the input, so its gate-drain
* overlap (9.7 fF a device, operating point, typical) would load vip/vin with about 37 fF.
* A cap_cmim from each input to the opposite drain (about 20 fF, 3.6 um square) returns
* that charge while the pMOS pair amplifies; with the pMOS pair off (high common mode) it
* adds its own capacitance instead. node_cap_ff on the bench's 150 fF, against the old
* cell: +9 to +11 fF at 0.4 V, +6 to +21 fF at 0.6 V, +8 to +37 fF at 0.8 V over the four
* corners (signoff sim cmp_block, both cells, 2026-12-21); in bbnoise the integration
* node's c_x_ff rose by 4.7 to 8.7 fF (of 807 to 910)
XCNA  vip p1b cap_cmim w=3.6u l=3.6u
XCNB  vin p1a cap_cmim w=3.6u l=3.6u
* loads about 11 kohm (43 squares of rppd): 0.45 V drop at 40 uA a side; the outputs sit at
* 0.61 to 1.0 V over common mode and corners (operating point, clk high)
XRL1  vdd op vss rppd w=0.5u l=21.4u
XRL2  vdd om vss rppd w=0.5u l=21.4u
* preamp outputs run to the latch
cw_op op vss 2f
cw_om om vss 2f
* noise bandwidth: a differential cap_cmim across the outputs (3.6 fF, as 7 fF a side for
* differential signals and none for the latch's common-mode kick). Sized so that 1 ns
* after the window's end op - om is no further from its value at the latch than with the
* old cell: settle_pct_max 2.6, 4.2, 4.4, 1.5 % (typ, slow_cold, slow_hot, fast_hot) against
* 3.3, 6.6, 5.1, 2.0; at 0.4 V 2.6, 4.2, 4.4, 1.4 against 2.5, 5.0, 4.0, 1.6 (signoff sim
* cmp_block, both cells, 2026-12-21). A larger cap lowers the noise further but leaves more
* of a late window out of the decision (note: "Comparator: noise met by bandwidth alone
* left a late window out of the decision")
XCD   op om cap_cmim w=1.5u l=1.5u
* kick cancellation: when clkb rises, the latch tail and drains fall under the latch's
* input pair (XMI1/XMI2) and pull op and om down; the rising ckc pushes the same charge
* back through these, and takes it again at the precharge. Minimum cap_cmim, 1.14 um
* square, about 2.1 fF. Sized for the old preamp, where the nMOS pair's overlap passed the
* dip to vip/vin; the cascodes now block that path, but without the capacitors the latch
* resolved later and kicked more (t_resolve_max_ns 1.375 against 1.225, kickback_fc 0.027
* against 0.024 at slow_cold; signoff sim cmp_block on this preamp with a 1.8 um output
* capacitor, 2026-12-21). Top plate on op/om, bottom plate on the driven ckc
XCKP  op ckc cap_cmim w=1.14u l=1.14u
XCKM  om ckc cap_cmim w=1.14u l=1.14u

*** clock: clkb = NOR(clk, pdx), so that in power-down (clk low, pdx high) the latch rests
* precharged with its tail off: no current, and no symmetric metastable state to sit in.
* clkb drives the latch tail and the four precharge devices (about 10 fF); the pMOS stack
* is 4 um a device so that clkb rises (the deciding edge) in a few tens of ps
XMCN  clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN2 clkb pdx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP2 cks pdx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCP  clkb clk cks vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_clkb clkb vss 3f
* ckc = not clk drives the cancellation capacitors. Rise (the deciding edge): 1 um pMOS,
* in step with clkb. Fall (the precharge): weak nMOS, 0.3/0.75 um, so that it follows the
* latch tail's slow recharge through the input pair; driven from clkb's fast fall, the
* capacitors pulled op/om 110 mV down just as the dump released vip/vin, leaving 0.18 fC
* on each (typical). L = 0.75 um nulls that at typical (0.5 um: +0.09 fC, 1 um: -0.05 fC)
XKCP  ckc clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKCN  ckc clk vss vss sg13_lv_nmos w=0.3u l=0.75u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

*** StrongARM latch: evaluates while clkb is high (clk low)
* tail: strong, so the pair's common source drops fast at the clk fall
XMT   ts clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* input pair, gates at the preamp outputs (0.6 to 1.0 V); small to limit kick into op/om
XMI1  da op ts vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2  db om ts vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled pair, 1 um: regeneration time constant C/gm about 20 to 40 ps (doubling
* these and the tail gave no faster decision at slow_cold: the limit is the input phase)
XMX1  xa xb da vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2  xb xa db vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY1  xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY2  xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* precharge to vdd while clk is high (outputs and the pair's drains, no memory left)
XMR1  xa clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2  xb clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3  da clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4  db clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_xa xa vss 1f
cw_xb xb vss 1f

*** SR latch: xa and xb are first inverted (ya, yb), so that the latch sees the same load
* on both sides whatever the held state (a NAND latch fed straight from xa/xb loads them
* unequally by its state and gave the latch a memory of a few mV); ya high sets (decision 1)
XIAN  ya xa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIAP  ya xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBN  yb xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBP  yb xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* qb = NOR(ya, q): pMOS stack 1 um for a rise comparable to the 0.5 um nMOS fall
XSA1  qb ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2  qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA3  sa ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA4  qb q sa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q = NOR(yb, qb), and held low in power-down
XSB1  q yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2  q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB3  sb yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB4  q qb sb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down reset: pdx high pulls q low, so qb = 1 and cmp = 0; stronger than the q-side
* pMOS stack (two 1 um pMOS in series), so the symmetric state (q = qb about vdd/2, 38 uA
* at typical, 128 uA at fast_hot through the NOR pair and the buffers) is no operating
* point. Once qb is high its pMOS stack is off: no current. Active, pdx sits at 60 to
* 100 mV, so the device is off
XSPD  q pdx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* its drain load copied on qb (gate at vss, always off), so the SR latch stays symmetric
XSPX  qb vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output buffer cmp = not qb: drives the logic's flip-flop and a few fF of wire
XOBN  cmp qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOBP  cmp qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matching dummy inverter on q, so that the SR latch is loaded symmetrically
XODN  qd q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XODP  qd q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** threshold switch control
* calb = not cal, minimum inverter (cal is static within a window)
XCIN  calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCIP  calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* dump delayed by four inverters, the first two with L = 0.4 um for about 0.25 ns in all,
* so that the plate leaves the reference after the integrator's reset switch has opened
XD1N  d1 dump vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1P  d1 dump vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2N  d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2P  d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD3N  ddb d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3P  ddb d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4N  dd ddb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD4P  dd ddb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** threshold, signal side (vip)
* reference select: transmission gate from vth while cal is low, nMOS to vss while cal is high;
* 0.5/1 um: a few kohm against 10 fF settles in tens of ps
XRPN  vth calb refp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRPP  vth cal refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPS  refp cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* plate switch: transmission gate to the reference while dump (delayed) is high,
* nMOS to vss while it is low; the plate always ends at a driven level, so the switches'
* own charge injection leaves no net charge on vip
XTPN  refp dd thp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTPP  refp ddb thp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPS  thp ddb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* C_th: 4.3 um square cap_cmim, about 30 fF. In the receiver the charge shares with the
* integrator's iop/ion nodes when the window opens, so 1 V of vth leaves about 10 fC at the
* integration capacitor (rx at typical: 3.3 fC/V with 10 fF); 0.3 to 0.4 V then sets the
* 3 to 4 fC that the window budget wants. Top plate (PLUS) on vip, bottom plate switched
XCTHP vip thp cap_cmim w=4.3u l=4.3u
cw_thp thp vss 1f

*** threshold dummy, vin side: identical devices, reference always vss
XRNN  vss calb refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRNP  vss cal refn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNS  refn cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNN  refn dd thn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNP  refn ddb thn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTNS  thn ddb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCTHN vin thn cap_cmim w=4.3u l=4.3u
cw_thn thn vss 1f

.ends comparator
