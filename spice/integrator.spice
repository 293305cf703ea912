* integrator: differential integrate-and-dump on cap_cmim behind a folded cascode.
* iop/ion are the squarer's outputs (and the trim DAC's): each is the source of a pMOS
* cascode MC, fed from VDD by a fixed pMOS source MP, so iop/ion stay at a low impedance
* near VDD - 0.3 V and whatever the squarer sinks there leaves the cascode's drain xp/xn.
* xp/xn carry the integration capacitors while GATE is high; each is sunk by a fixed nMOS
* source MF and by a small auto-zeroed nMOS MA. The output conductance and capacitance of
* iop/ion (squarer quad, MP, trim cells) no longer sit on the integration capacitor, so the
* whole gate weighs alike (design review F1).
* Phases, from the pin `gate` (the gated GATE) through a local non-overlap:
*   az  (gate low, and 40 ps past its fall): MA is diode-connected to its drain xp/xn, so it
*        carries what MP leaves after the squarer, the trim cells and MF; its gate is held on
*        CHA when az falls. This cancels the squarer's and the sources' DC imbalance every
*        cycle (design review R2). MA is small, of low gm (0.8 mS): its sampled gate noise is
*        a small part of the window's noise (design review G2).
*   phi (gate high, from 40 ps after its rise): vip/vin join xp/xn and integrate the
*        difference between the held currents and the squarer's (the signal).
*   hold: phi low, vip/vin float until the comparator has latched.
*   dump (pin, high after the latch): vip and vin are shorted together and to vcm, a
*        replica of MA's diode voltage, so each window starts from vip = vin at the
*        common mode that xp/xn will have.
* Bias: nb_int takes 20 uA from the bias block into the diode MNB; in power-down the bias
* block pulls nb_int to VSS, every mirror here stops, and MP's gate line is pulled to VDD
* by its own diode (no current).
* Headroom at slow_cold (1.08 V), from VSS up: the squarer's tail, lower pair and quad
* under iop/ion need about 3 x (0.15 + 0.05) = 0.60 V; MP keeps 0.30 V from VDD, so
* iop/ion sit near 0.78 V; MC's drain xp/xn sits at MA's diode voltage, about 0.5 V, which
* leaves MC about 0.28 V and MA/MF 0.5 V.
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
* MNB: reference diode, 4 um / 2 um (long for matching and output resistance)
XMNB nb_int nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MNP: 20 uA into the pMOS diode MPB that sets MP
XMNP pb nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MPB: pMOS diode, one unit of MP (5 um / 0.5 um)
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MNC: 20 uA into MBC, the cascode's gate bias
XMNC vbc nb_int vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MBC: pMOS diode at a high current density, so that vbc sits 0.3 V (MP's Vsd) plus MC's
* Vsg below VDD: iop/ion = vbc + Vsg(MC)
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
* MP: 30 units of 5 um / 0.5 um, 0.6 mA a side: the squarer's 0.4 mA plus MC's 0.2 mA
XMPP iop pb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=26 as=44.2p ad=44.2p ps=288u pd=288u
XMPN ion pb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=26 as=44.2p ad=44.2p ps=288u pd=288u
* MC: cascode, 40 um / 0.26 um at about 0.18 mA (gm about 3 mS, so iop/ion see about
* 300 ohm against the squarer's and MP's output resistance)
XMCP xp vbc iop vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=66u pd=66u
XMCN xn vbc ion vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=66u pd=66u
* MF: fixed sinks, 5 times MNB: 0.1 mA a side; L = 2 um for output resistance at xp/xn
XMFP xp nb_int vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.25p ad=4.25p ps=30u pd=30u
XMFN xn nb_int vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.25p ad=4.25p ps=30u pd=30u
* MA: auto-zeroed sinks, 10 um / 1 um: about 0.1 mA nominal, gm about 0.8 mS
XMAP xp gap vss vss sg13_lv_nmos w=30u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
XMAN xn gan vss vss sg13_lv_nmos w=30u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
* Hold capacitors, gate to VSS: 1 pF (25.8 x 25.8 um cap_cmim). Held noise: 0.8 mS x
* sqrt(kT / 1 pF) x 1 ns is about 0.05 fC a side.
XCHP gap vss cap_cmim w=25.8u l=25.8u
XCHN gan vss cap_cmim w=25.8u l=25.8u
* Auto-zero transmission gates, MA's gate to its drain while az: 1 um n + 2 um p
XAZNP gap az xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPP gap az_b xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAZNN gan az xn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPN gan az_b xn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- integration switches and capacitors ---------------------------------------------
* nMOS 8 um / 0.13 um: about 1 kOhm at xp/xn's 0.5 V at slow_cold; with the series
* capacitance of xp and C_int (about 40 fF) 40 ps, small against 1 ns
XSIP vip phi xp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=30.5u pd=30.5u
XSIN vin phi xn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.08p ad=4.08p ps=30.5u pd=30.5u
* Integration capacitors 250 fF a side (12.9 x 12.9 um cap_cmim): 1 fC is 4 mV
XCIP vip vss cap_cmim w=20u l=20u
XCIN vin vss cap_cmim w=20u l=20u

* --- xp/xn reset to vcm while xr: 8 um nMOS, about 1 kOhm at 0.45 V (slow_cold) on xp's 0.1 pF
XRSP xp xr vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XRSN xn xr vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u

* --- dump --------------------------------------------------------------------------
* vip to vin (equaliser) and both to vcm: nMOS 4 um, well under 1 kOhm at 0.5 V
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
