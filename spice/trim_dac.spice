* trim_dac: 6-bit binary current DAC into the integrator, acting only while GATE is high.
* Every bit has two equal half cells, A and B, each sinking 2^i unit currents all the time.
* While `gate` is low (the integrator's loads auto-zero) every A half sinks from iop and
* every B half from ion, whatever the code: a code change then moves nothing the loads see,
* so each trial acts fully in its first window. While gate is high both halves of a bit
* sink from iop if the bit is 1, from ion if it is 0. Relative to the auto-zero phase a '1'
* moves its B half from ion to iop and a '0' its A half from iop to ion, so the window sees
*   push-down of vip - vin = 2 Iu (sum of '1' weights - sum of '0' weights) = 2 Iu (2 code - 63)
* and the common mode never changes (the total on iop and ion is constant).
* A fixed unit cell that sits on iop while gate is low and on ion while it is high adds -2 Iu:
*   push-down = 4 Iu (code - 32): code 32 is zero, one LSB is 4 Iu, larger codes push down.
* The rounding cell (one unit, half an LSB, pushing vip - vin up) behaves as the fixed cell
* while `cal` is high, and stays on iop in both phases while cal is low, where it does nothing.
* Unit current Iu = 1 uA (nb_dac's 10 uA into a 10-unit diode): LSB 4 uA in the window, about
* 0.56 fC at the integration capacitor at typical (zero-level deck, code 32 against 40);
* full range +-32 LSB, about +-18 fC. The cells draw 128 uA in all.
* Bus switches and crossing: small nMOS switches with full-swing gates. The first version
* steered the cells by the code during the auto-zero too, and the loads' 2 pF hold had not
* followed a code change by the window 0.8 ns later: each trial showed only 60% of its step
* (see notes).
.subckt trim_dac t0 t1 t2 t3 t4 t5 cal gate iop ion nb_dac vdd vss

* --- reference: 10 units in parallel, 10 uA -> 1 uA a unit. Unit 0.5 um / 2 um: long
* for matching and output resistance.
XMREF nb_dac nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- bit cells: half A (2^i units) to iop (bit 1) or bus a0 (bit 0); half B to bus b1
*     (bit 1) or ion (bit 0); separate instances per half, m within a half. Bit switches
*     0.5 um, 1, 2 and 4 um for bits 3, 4, 5 (8 to 32 uA): with 0.5 um the bit-5 switches'
*     drop pushed its sources toward triode and the step from code 31 to 32 vanished.
XMA0 ca0 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB0 cb0 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA10 iop t0 ca0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA00 busa0 tb0 ca0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB10 busb1 t0 cb0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB00 ion tb0 cb0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0 tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1 ca1 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 cb1 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA11 iop t1 ca1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA01 busa0 tb1 ca1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB11 busb1 t1 cb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB01 ion tb1 cb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 ca2 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 cb2 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA12 iop t2 ca2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA02 busa0 tb2 ca2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB12 busb1 t2 cb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB02 ion tb2 cb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 ca3 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 cb3 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA13 iop t3 ca3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA03 busa0 tb3 ca3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB13 busb1 t3 cb3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB03 ion tb3 cb3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3 tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 ca4 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 cb4 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA14 iop t4 ca4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA04 busa0 tb4 ca4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB14 busb1 t4 cb4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB04 ion tb4 cb4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN4 tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4 tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA5 ca5 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 cb5 nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA15 iop t5 ca5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA05 busa0 tb5 ca5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB15 busb1 t5 cb5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB05 ion tb5 cb5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN5 tb5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5 tb5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- fixed unit cell on bus a0 (iop while gate is low, ion while high): code 32 is zero
XMF cf nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSF busa0 vdd cf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- rounding cell: one unit on bus a0 while cal is high, on iop while cal is low
XMR cr nb_dac vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRA busa0 cal cr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRP iop calb cr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCIN calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCIP calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- window phase: gate buffered twice (about 40 ps, as the integrator's own phase logic)
XGN1 gb gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP1 gb gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2 ph gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2 ph gb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bus crossing: bus a0 to iop while gate is low, to ion while high; bus b1 the other way.
* 8 um nMOS switches (up to 64 uA through each, a few mV of drop), gates full swing
XXAP iop gb busa0 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XXAN ion ph busa0 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XXBN ion gb busb1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u
XXBP iop ph busb1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=10.2u pd=10.2u

* Estimated wire capacitance before layout: the buses run along the cell row
cw_busa0 busa0 vss 15f
cw_busb1 busb1 vss 15f
.ends trim_dac
