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
* Preamplifier: complementary input (nMOS pair MN1/MN2 and pMOS pair MP1/MP2, the pMOS
* currents folded by nMOS mirrors) into resistor loads, so that at least one pair conducts
* from 0.35 to 0.8 V input common mode at every corner. No node of it ever runs out of
* current: each fold diode carries a fixed keep-alive current besides its pair's, so a
* pair device cut off by an input at a rail, or the pMOS pair idle at high common mode,
* leaves no slow node to recover after the window. A small common-mode sense pair on the
* nMOS tail feeds part of the nMOS pair's current to the outputs from pMOS sources, so the
* loads can be large (gain) without pushing the nMOS pair out of saturation at 0.8 V.
* Static, it isolates the latch: the latch's kick reaches vip/vin only through the
* pair's gate-drain overlap, attenuated by the preamp's output nodes.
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

*** bias: all currents mirror from nb_cmp (20 uA); L = 1 um for mirror accuracy
* reference diode, 20 uA at about 0.1 V overdrive
XMNB  nb_cmp nb_cmp vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nMOS tail, 2.2:1, 44 uA: 35 uA to the pair, 9 uA to the sense pair (W 12 : 3)
XMN0  tn nb_cmp vss vss sg13_lv_nmos w=8.8u l=1u ng=1 as=2.99p ad=2.99p ps=18.3u pd=18.3u
* sink for the pMOS bias diode, 1:2, 10 uA
XMNPB pb nb_cmp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pMOS bias diode, 10 uA
XMPB  pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pMOS pair tail, 3:1 of XMPB, 30 uA (gain at 0.35 V, where this pair works alone)
XMP0  tp pb vdd vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
* fold keep-alive sources, 1:2 of XMPB, 5 uA into each fold diode (see the fold mirrors)
XMKA  fa pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKB  fb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sense-mirror keep-alive, 1:4, about 4.5 uA out of cq (see the sense pair)
XMQK  cq nb_cmp vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** power-down detector: pdx high only when nb_cmp carries no current; it holds the latch
* in precharge (see clkb) and the SR latch at cmp = 0 (XSPD). XMNE sinks about 5 uA when
* biased, far above the pull-up's sub-uA, so pdx sits near vss (60 to 100 mV)
XMNE  pdx nb_cmp vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak always-on pull-up (minimum width, L = 4 um): under 1 uA when active, none in power-down
XMPE  pdx vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

*** preamplifier
* nMOS pair: 17 to 20 uA a side near weak inversion (gm/I about 14 /V); 1.8 um^2 a device,
* sigma Vt about 2.9 mV; with the pMOS pair, the sense device and the overlap seen through
* the gain, the cell puts about 45 fF on each integrator node besides C_th (block bench,
* node_cap_ff 222 to 227 fF on its 150 fF, every corner); conducts for input common mode
* above about 0.45 V
XMN1  om vip tn vss sg13_lv_nmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMN2  op vin tn vss sg13_lv_nmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* pMOS pair, bodies tied to the tail (own n-well) to lower Vt: conducts for input common
* mode below about 0.55 V at the slow corners (0.8 V and more at fast_hot); same size as
* the nMOS pair, 15 uA a side
XMP1  fa vip tp tp sg13_lv_pmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMP2  fb vin tp tp sg13_lv_pmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* fold mirrors 1:1: the vin-side pMOS current pulls om, the vip-side pulls op, so both
* pairs move om down when vip rises; L = 0.5 um for matching at little extra capacitance.
* Each diode also carries the 5 uA of XMKA/XMKB, so it never falls below 5 uA: without
* it, an input at a rail cut one pMOS device off and its diode collapsed toward vss, and
* at 0.7 to 0.8 V input common mode the idle pMOS pair left both diodes at 0.17 uA and
* 5 nA (slow_cold); recovering at such currents took nanoseconds, and 3.8 ns into the
* dump after a saturated window fa - fb was still 21 to 78 mV and op - om 8 to 9 mV. With
* the keep-alive they are 0.05 mV and under 1 mV there (block bench stimulus, slow_cold,
* 0.7 V, 2026-12-20). The mirrors copy the 5 uA into op/om too; XMQ1/XMQ2 return it
XMD1  fa fa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1  op fa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2  fb fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2  om fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* power-down: pdx pulls the fold diodes to vss, so that XMF1/XMF2 (drains near vdd) do not
* leak more: the pMOS leakage through XMKA/XMKB would lift fa/fb to 65 mV at fast_hot, and
* the cell drew 622 nA in power-down (block bench deck without these, fast_hot), against
* 351 nA before the keep-alive and 383 nA with them (idd_pd_na, signoff sim, fast_hot,
* 2026-12-20). Active, pdx sits at 60 to 100 mV: under 50 nA, 1 % of the keep-alive.
* L = 0.5 um, minimum width
XMZA  fa pdx vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZB  fb pdx vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* common-mode sense pair: one small device on each input, on the nMOS tail, drains joined
* at cq, so its current follows the nMOS pair's common-mode current and not the
* difference (none reaches cq). The pMOS mirror XMQD to XMQ1/XMQ2 (1 : 1.7) sources it
* into op and om, so that part of the nMOS pair's current no longer drops across the
* loads: the outputs stay at 0.60 to 0.82 V over 0.35 to 0.8 V input common mode and every
* corner (operating point, clk high), and at 0.8 V and slow_hot the nMOS pair keeps 0.35 V
* of Vds, where without XMQ1's 17 uA the loads would drop 0.55 V more. At
* 0.8 V and slow_hot the sense devices themselves reach triode (cq about 0.43 V), which
* caps their share. XMQK keeps cq at about 4.5 uA when the nMOS pair is off (low common
* mode), so the mirror has no idle node either; copied 1.7 times into each output, its
* 7.7 uA returns the fold's 5 uA of keep-alive and lifts the outputs by about 0.1 V.
* Typical, operating point: XMQ1 12 uA at 0.35 V, 21 uA at 0.6 V, 19 uA at 0.8 V
XMN3A cq vip tn vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN3B cq vin tn vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQD  cq cq vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1  op cq vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u
XMQ2  om cq vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u
* loads 32 kohm (124 squares of rppd, low temperature coefficient): gain 5.35 to 8.3 over
* 0.35 to 0.8 V input common mode at every corner, least at 0.8 V slow_hot (5.35) and
* 0.35 V slow_cold (5.46), one pair conducting at the ends, both in the middle (block
* bench, signoff sim at the four corners, 2026-12-20)
XRL1  vdd op vss rppd w=0.5u l=62u
XRL2  vdd om vss rppd w=0.5u l=62u
* preamp outputs run to the latch
cw_op op vss 2f
cw_om om vss 2f
* kick cancellation: when clkb rises, the latch tail and drains fall under the input pair
* (XMI1/XMI2) and pull op and om down by about 60 mV, which the nMOS pair's gate-drain
* capacitance passed on to vip and vin (0.106 fC each); the rising ckc pushes back the
* same charge through these, and takes it again at the precharge. Minimum cap_cmim,
* 1.14 um square: 1.5 fF/um^2 x 1.30 um^2 + edge = 2.1 fF (2 fF ideal nulled the kick at
* typical). Top plate on op/om, bottom plate on the driven ckc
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
