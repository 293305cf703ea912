* integrator: differential integrate-and-dump on cap_cmim with auto-zeroed PMOS loads.
* iop/ion are the squarer's outputs (and the trim DAC's). Phases, from the pin `gate`
* (the gated GATE) through a local non-overlap:
*   az  (gate low, and 40 ps past its fall): each PMOS load is diode-connected to its
*        squarer output, so it carries that side's idle current; its gate voltage is held
*        on a cap_cmim when az falls. This cancels the squarer's DC imbalance and sets the
*        common mode every cycle (design review R2, R4).
*   phi (gate high, from 40 ps after its rise): vip/vin join iop/ion and integrate the
*        difference between the held load currents and the squarer's (the signal).
*   hold: phi low, vip/vin float until the comparator has latched.
*   dump (pin, high after the latch): vip/vin are tied to the diode-connected iop/ion,
*        which returns them to the zero-level before the next gate. (No vip-vin equaliser:
*        it would short the two diode nodes and spoil each side's auto-zero.)
.subckt integrator iop ion vip vin gate dump vdd vss

* --- phase logic: 2-inverter delay, NAND for phi, NOR for az -------------------------
* minimum inverters (0.5/0.13 n, 1/0.13 p): about 20 ps each, 40 ps of non-overlap
XGD1N gb gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD1P gb gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD2N gd gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD2P gd gb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phi_b = NAND(gate, gd); phi = not phi_b. 1 um nMOS stack, 1 um pMOS: drives 4 switch gates
XPN1 phi_b gate pn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN2 pn1 gd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP1 phi_b gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP2 phi_b gd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIN phi phi_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPIP phi phi_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* az = NOR(gate, gd); az_b = not az
XAN1 az gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 az gd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP1 ap1 gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAP2 az gd ap1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAIN az_b az vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAIP az_b az vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dump_b for the pMOS halves of the dump gates
XDIN dump_b dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDIP dump_b dump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- auto-zeroed PMOS loads ----------------------------------------------------------
* 0.5 mA each (the squarer's side current): 40 um / 0.26 um, ng=8. L of 0.26 um for output
* resistance (droop in the hold) and matching; Vsg about 0.6 V at typical.
XMLP iop gp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=10.9p ad=10.9p ps=52u pd=52u
XMLN ion gn vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=10.9p ad=10.9p ps=52u pd=52u
* Hold capacitors, gate to VDD: 2 pF (36 x 36 um cap_cmim). The sampled noise
* (the gate's noise held at the window's start, 140 uV rms on 1 pF by the bbnoise bench) times
* the load gm (2.6 mS) over the 1 ns window is 0.36 fC a side on 1 pF, 0.25 fC on 2 pF.
XCHP vdd gp cap_cmim w=36u l=36u
XCHN vdd gn cap_cmim w=36u l=36u
* Auto-zero transmission gates, gate to drain while az: 1 um n + 2 um p, a few kOhm,
* 2 pF through them settles in a few ns of the 8 ns az phase; small, for little injection.
XAZNP gp az iop vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPP gp az_b iop vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAZNN gn az ion vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAZPN gn az_b ion vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- integration switches and capacitors ---------------------------------------------
* nMOS 4 um / 0.13 um: about 300 Ohm at 0.6 V, 45 ps with 150 fF, small against 1 ns
XSIP vip phi iop vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.2u pd=6.2u
XSIN vin phi ion vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.2u pd=6.2u
* Integration capacitors 150 fF a side (10 x 10 um cap_cmim): 1 fC is 6.7 mV
XCIP vip vss cap_cmim w=10u l=10u
XCIN vin vss cap_cmim w=10u l=10u

* --- dump --------------------------------------------------------------------------
* vip/vin to the diode-connected iop/ion: transmission gates of
* 4 um n + 8 um p, well under 1 kOhm: a saturated window's swing settles to below 0.1 fC
* in the 4 ns dump (R C about 0.15 ns)
XDNP vip dump iop vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.2u pd=6.2u
XDPP vip dump_b iop vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XDNN vin dump ion vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.2u pd=6.2u
XDPN vin dump_b ion vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u

* Estimated wire capacitance before layout (the integrator nets run to the comparator)
cw_iop iop vss 25f
cw_ion ion vss 25f
cw_vip vip vss 15f
cw_vin vin vss 15f
.ends integrator
