* bias: mirror distribution from the bench's 50 uA reference, with power-down.
* IREF (current into the pin) -> switch -> nMOS diode MN0 -> MN1 -> pMOS diode MP0 ->
* pMOS mirrors that source each consumer's current into its own nMOS diode (nb_*).
* EN low (en_q low): the IREF switch opens (no path from the pin), MN0's gate and every
* nb_* go to VSS and the pMOS gate line to VDD, so nothing here conducts.
* Currents at typical: nb_lna 100 uA, nb_sq 50 uA, nb_cmp 20 uA, nb_dac 10 uA, plus the
* 50 uA of MP0's branch: 230 uA from VDD (0.28 mW); IREF itself comes from the bench.
.subckt bias iref en nb_lna nb_sq nb_cmp nb_dac vdd vss

* --- EN buffer: en_b = not EN, en_q = EN, minimum inverters (the nets switch once a frame)
XEN1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEP1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN2 en_q en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEP2 en_q en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- reference input: pMOS switch (on while en_b is low) opens IREF in power-down. A pMOS,
* because both its ends sit at MN0's Vgs (0.55 V typical, 0.8 V at slow_cold): an nMOS
* switch there had 0.3 V of gate drive at 1.08 V and let the pin rise into the bench
* reference's compliance, so only 20 uA came in at slow_cold (see notes). 8 um / 0.13 um.
XSREF n0 en_b iref vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
* MN0: diode for 50 uA, 4 um / 1 um (long for matching to MN1; Vgs about 0.55 V)
XMN0 n0 n0 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD0 n0 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MN1: 1:1 copy, sinks 50 uA from the pMOS diode
XMN1 p0 n0 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --- pMOS side: unit 2 um / 1 um = 10 uA; MP0 is 5 units for 50 uA
XMP0 p0 p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pulls the gate line to VDD in power-down (on while en_q is low)
XPU0 p0 en_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* outputs: 10, 5, 2 and 1 units
XMPL nb_lna p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS nb_sq p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC nb_cmp p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD nb_dac p0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* every consumer's diode to VSS in power-down
XPDL nb_lna en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDS nb_sq en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDC nb_cmp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDD nb_dac en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
