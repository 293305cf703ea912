* integrator: differential integrate-and-dump on cap_cmim behind a folded cascode.
* iop/ion are the squarer's outputs (and the trim DAC's): each is the source of a pMOS
* cascode MC, fed from VDD by a fixed pMOS source MP, so iop/ion stay at a low impedance
* near VDD - 0.25 V and whatever the squarer sinks there leaves the cascode's drain xp/xn.
* xp/xn join the integration capacitors through the integration switch while the window is
* open; each is sunk by a fixed nMOS source MF and by an auto-zeroed nMOS MA. The output
* conductance and capacitance of iop/ion (squarer quad, MP, trim cells) no longer sit on the
* integration capacitor, so the whole gate weighs alike (design review F1; int_weight:
* 0.69 to 0.71 of a test charge kept at every corner, the least within 6 % of the most).
* Phases, from the pin `gate` (the gated GATE) through the phase logic below:
*   az  (gate low): MA is diode-connected to xp/xn, so it carries what MP leaves after the
*        squarer, the trim cells and MF; its gate is held on CHA when az opens with the
*        gate's rise. This cancels the squarer's and the sources' DC imbalance every cycle
*        (design review R2). MA has a low gm (1 mS): its held gate adds only CHA's kT/C,
*        about 0.08 fC at C_int (design review G2; bbnoise).
*   phi (about 0.1 ns after the gate rises to about 0.2 ns after it falls, 0.3 ns at the
*        slow corners): vip/vin join xp/xn and integrate the difference between the held
*        currents and the squarer's (the signal).
*   xr  (between phi's opening and az's closing): xp/xn are returned to vcm.
*   hold: phi open, vip/vin float until the comparator has latched.
*   dump (pin, high after the latch): vip and vin are shorted together and to vcm, a
*        replica of MA's diode voltage, so each window starts from vip = vin at the
*        common mode that xp/xn have.
* Bias: nb_int takes 20 uA from the bias block into the diode MNB; in power-down the bias
* block pulls nb_int to VSS, every mirror here stops, and MP's and MC's gate lines are
* pulled to VDD by their own diodes (no current).
* Headroom at slow_cold (1.08 V), sat bench of 2026-12-20: iop/ion at 0.86 V, 0.22 V from
* VDD for MP (Vdsat 0.15 V); under them the squarer's lower pair (Vds 0.25 V) and quad
* (0.61 V); xp/xn at MA's diode voltage, 0.38 V, which leaves MC 0.48 V and MA/MF 0.38 V.
.subckt integrator iop ion vip vin gate dump nb_int vdd vss

* --- phase logic ------------------------------------------------------------------------
* A chain of ten minimum inverters (0.5/0.13 n, 1/0.13 p; about 20 ps each at typical)
* gives the gate delayed by 4 (g4), 8 (g8) and 10 (g10) stages; four slow inverters
* (L = 0.5 um, about 0.1 ns each) delay it further (g14).
*   phi = OR(g4, g8): the integration switch closes about 0.1 ns after the gate rises and
*         opens about 0.2 ns after it falls. The extra 0.1 ns at the end lets the charge that
*         the squarer delivers late in the gate (held on iop/ion's 0.3 pF, which MC drains
*         with about 75 ps) reach the integration capacitor before the switch opens, so the
*         window weighs the whole gate alike (int_weight bench).
*   az  = NOR(gate, g14): the auto-zero opens with the gate's rise, before phi closes, and
*         closes about 0.4 ns after phi has opened.
*   xr  = NOR(phi, az, gate): between phi's opening and az's closing, xp/xn are returned to
*         vcm, so that a strong window's swing on xp/xn is not shared into the held gates
*         when the auto-zero closes (it would leave a memory of the window in the next one).
XGD1N g1 gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD1P g1 gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD2N g2 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD2P g2 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD3N g3 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD3P g3 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD4N g4 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD4P g4 g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD5N g5 g4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD5P g5 g4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD6N g6 g5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD6P g6 g5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD7N g7 g6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD7P g7 g6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD8N g8 g7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD8P g8 g7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD9N g9 g8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD9P g9 g8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD10N g10 g9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD10P g10 g9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD11N g11 g10 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD11P g11 g10 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD12N g12 g11 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD12P g12 g11 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD13N g13 g12 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD13P g13 g12 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD14N g14 g13 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD14P g14 g13 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phi_b = NOR(g4, g8); phi = not phi_b, 4/8 um: drives the two 16 um switch gates with a sharp edge
XPN1 phi_b g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN2 phi_b g8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP1 pp1 g4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPP2 phi_b g8 pp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPIN phi phi_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.2u pd=6.2u
XPIP phi phi_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
* az = NOR(gate, g14); az_b = not az
XAN1 az gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 az g14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP1 ap1 gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAP2 az g14 ap1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAIN az_b az vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAIP az_b az vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xr = NOR(phi, az, gate): three 1 um nMOS, three 2 um pMOS in series
XRN1 xr phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN2 xr az vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN3 xr gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP1 rp1 phi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP2 rp2 az rp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP3 xr gate rp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- bias from nb_int (20 uA) ----------------------------------------------------------
* MNB: reference diode, 5 um / 2 um (long for matching and output resistance)
XMNB nb_int nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MNP: 20 uA into the pMOS diode MPB that sets MP
XMNP pb nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MPB: pMOS diode, one unit of MP (10 um / 0.5 um)
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MNC: 20 uA into MBC, the cascode's gate bias
XMNC vbc nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MBC: pMOS diode at a high current density, so that vbc sits MP's Vsd (0.2 to 0.35 V over
* the corners) plus MC's Vsg below VDD: iop/ion = vbc + Vsg(MC)
XMBC vbc vbc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNR: 60 uA (three MNB units) into MAR, the replica of MA that gives the dump's common mode
* vcm. Strong enough to restore the common mode of both integration capacitors (1.6 pF)
* within the 4 ns dump after a 70 mV window has pulled it 0.13 V down: with 20 uA and 1 pF
* the common mode sagged by 0.1 V over a run of strong '1's, and the comparator read the
* next empty window 0.7 fC higher at slow_cold (rx, 2026-12-20; notes/rx-memory-after-strong-one.md)
XMNR nr nb_int vss vss sg13_lv_nmos w=15u l=2u ng=3 as=2.55p ad=2.55p ps=18.4u pd=18.4u
XMPR vcm nr vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNRD nr nr vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* MAR: MA at 1/2 (18 um / 2 um at 60 uA): MA's current density
XMAR vcm vcm vss vss sg13_lv_nmos w=18u l=2u ng=2 as=3.06p ad=3.06p ps=21.4u pd=21.4u
* CCM: 2 pF holds vcm while a dump returns the integration capacitors' charge
XCCM vcm vss cap_cmim w=36.5u l=36.5u

* --- fixed sources -------------------------------------------------------------------
* MP: 26 units of 10 um / 0.5 um, about 0.53 mA a side at typical: the squarer's 0.27 mA,
* the trim cells' 0.03 mA and MC's 0.23 mA (sat bench operating points)
XMPP iop pb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=26 as=44.2p ad=44.2p ps=288u pd=288u
XMPN ion pb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=26 as=44.2p ad=44.2p ps=288u pd=288u
* MC: cascode, 60 um / 0.13 um at about 0.23 mA (gm about 3.7 mS): iop/ion see about 270 ohm
* against the squarer's and MP's 1.9 kOhm, so 0.89 of the squarer's charge passes (bbnoise: tr)
XMCP xp vbc iop vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=66u pd=66u
XMCN xn vbc ion vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=66u pd=66u
* MF: fixed sinks, 5 times MNB: 0.1 mA a side; L = 2 um for output resistance at xp/xn
XMFP xp nb_int vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.25p ad=4.25p ps=30u pd=30u
XMFN xn nb_int vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.25p ad=4.25p ps=30u pd=30u
* MA: auto-zeroed sinks, 30 um / 2 um: 0.1 to 0.16 mA over the corners (the rest of MP's
* current), moderate inversion: xp/xn at 0.35 to 0.45 V, low for the integration switch's
* gate drive (notes/integrator-midrail-switch.md), gm about 1 mS
XMAP xp gap vss vss sg13_lv_nmos w=30u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
XMAN xn gan vss vss sg13_lv_nmos w=30u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
* Hold capacitors, gate to VSS: 1 pF (25.8 x 25.8 um cap_cmim). Held noise: 1 mS x
* sqrt(kT / 1 pF) x 1.2 ns is about 0.08 fC a side.
XCHP gap vss cap_cmim w=25.8u l=25.8u
XCHN gan vss cap_cmim w=25.8u l=25.8u
* Auto-zero transmission gates, MA's gate to its drain while az: 1 um n + 2 um p
XAZNP gap az xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPP gap az_b xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAZNN gan az xn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPN gan az_b xn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- integration switches and capacitors ---------------------------------------------
* nMOS 24 um / 0.13 um: about 300 ohm at xp/xn's 0.4 V at slow_cold; with the series
* capacitance of xp and C_int (about 0.1 pF) 30 ps, small against 1 ns
XSIP vip phi xp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=30.5u pd=30.5u
XSIN vin phi xn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=30.5u pd=30.5u
* Integration capacitors 0.6 pF a side (20 x 20 um cap_cmim), 0.73 pF with the comparator's
* input and the switches in parallel (C_int at the latch): xp/xn's own 0.13 pF keeps its
* share when the switch opens, so a smaller one kept too little (notes/integrator-parasitic-share.md)
XCIP vip vss cap_cmim w=20u l=20u
XCIN vin vss cap_cmim w=20u l=20u

* --- xp/xn reset to vcm while xr: 8 um nMOS, about 1 kOhm at 0.45 V (slow_cold) on xp's 0.1 pF
XRSP xp xr vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XRSN xn xr vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u

* --- dump --------------------------------------------------------------------------
* vip to vin (equaliser, 24 um: the differential settles in about 0.2 ns) and both to vcm
* (12 um: the common mode)
XDEQ vip dump vin vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=30.5u pd=30.5u
XDCP vip dump vcm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=15.4u pd=15.4u
XDCN vin dump vcm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=15.4u pd=15.4u

* Estimated wire capacitance before layout (the integrator nets run to the comparator)
cw_iop iop vss 25f
cw_ion ion vss 25f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_vip vip vss 15f
cw_vin vin vss 15f
.ends integrator
