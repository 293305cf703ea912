AUTIR int_weight: the integrator's weight over the gate, and its droop to the latch
* Squarer, integrator, trim DAC and comparator as in the receiver (spice/autir_rx.spice),
* with ideal bias currents into their nb_* ports, sq_in held at the LNA's DC level, the trim
* code at 32 and CAL high (the threshold's plate switching, its reference at VSS).
* Timing as the receiver's: CLK 100 MHz (rise at 0, fall at 5 ns, where the comparator
* latches), GATE high 1.5 to 2.5 ns with 50 ps edges, dump 6.0 to 10.0 ns (the top level
* makes it from three delay cells after the CLK fall).
* A test charge stands for the squarer's signal: a differential current pulse of 10 fC
* (5 fC more sunk from ion, 5 fC less from iop, as the squarer does for a pulse; a 20 ps
* triangle) at iop/ion, injected at
* 0.1, 0.3, 0.5, 0.7 and 0.9 of the window as it acts at the integration capacitors (the
* integrator's phi switch, from its rise to its fall at VDD/2, which lags the GATE pin by
* the phase logic's delay; a first short run measures it) in cycles 4, 6, 8, 10, 12, and a
* constant 10 uA differential current over that window (cycle 14, 10 fC); the cycles
* between are empty and give the zero-level.
* Figures:
*   t_on_ps, t_off_ps  the integration switch's window, from the GATE pin's rise (50 %)
*   kept_01 .. kept_09, kept_spread  charge on the integration capacitors at the latch
*                 (4.9 ns), (vip - vin) x C_int less the mean of the neighbouring empty
*                 windows, over the injected charge. C_int is the corner's own: a dummy
*                 capacitor of the same size ramped 1 V/ns gives it (c_int_ff).
*   kept_min, kept_max, flatness = kept_min / kept_max, over the six
*   droop        1 - charge at the latch / charge 50 ps after the window's end, spread case
*   lsb_fc       the trim DAC's step on the integration node: code 33 in cycle 18 against
*                32 in cycles 17 and 19 (the window's charge falls by one LSB)
* The charge is read on the integration node: C_int is the capacitance that holds vip - vin
* at the latch, the cap_cmim CI with what sits in parallel with it there (the comparator's
* input and threshold capacitor, the switches' junctions). A reference charge of 10 fC put
* straight on vip/vin in the hold of cycle 16 (at 4.0 ns, between the window's end and the
* latch) gives it: c_int_ff = 10 fC / |change of vip - vin|. The cap_cmim alone is printed as
* c_ci_ff (a dummy of the same size ramped 1 V/ns), and kept_ci_min, the smallest kept
* fraction counted on it alone, as a figure.
.param qtest=10f
* window at the integration switch, from the GATE pin's rise at 1.525 ns (set by the first run)
.param ton=0.1n toff=1.1n
Vdd vdd 0 {vdd}
* bias feeds, ideal, from the supply: as the bias block's outputs
Isq vdd nb_sq 50u
Iint vdd nb_int 20u
Idac vdd nb_dac 10u
Icmp vdd nb_cmp 20u
Vsq sq_in 0 0.9
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
* dump 6.0 to 10.0 ns each cycle, and high for the first 0.5 ns so that the operating point
* ties vip/vin to vcm (they float otherwise)
Vdp dp 0 PULSE(0 {vdd} 6n 50p 50p 3.95n 10n)
Vdi di 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Bdump dump 0 V = max(v(dp), v(di))
Vcal cal 0 {vdd}
Vhalf vhalf 0 {vdd / 2}
Vvth vth 0 0
* code 32 (t5 high, the others low), and 33 in cycle 18 (t0 high) for the trim step
Vt5 t5 0 {vdd}
Vt0 tlo 0 0
Vtz t0 0 PWL(0 0 180.2n 0 180.25n {vdd} 189.8n {vdd} 189.85n 0)

Xsq sq_in iop ion nb_sq vdd 0 squarer
Xint iop ion vip vin gate dump nb_int vdd 0 integrator
Xdac t0 tlo tlo tlo tlo t5 cal gate iop ion nb_dac vdd 0 trim_dac
Xcmp vip vin vth cal clk dump cmp nb_cmp vdd 0 comparator

* test charges: 20 ps triangles of area q (peak q / 10 ps), half from ion and half into iop,
* centred at 0.1 ... 0.9 of the window (cycles 4 to 12), and the spread over it (cycle 14)
.param tw=1n
.func tq(k, f) {k * 10n + 1.525n + ton + f * tw}
Vtp tp 0 PWL(0 0
+ {tq(4, 0.1) - 10p} 0 {tq(4, 0.1)} 1 {tq(4, 0.1) + 10p} 0
+ {tq(6, 0.3) - 10p} 0 {tq(6, 0.3)} 1 {tq(6, 0.3) + 10p} 0
+ {tq(8, 0.5) - 10p} 0 {tq(8, 0.5)} 1 {tq(8, 0.5) + 10p} 0
+ {tq(10, 0.7) - 10p} 0 {tq(10, 0.7)} 1 {tq(10, 0.7) + 10p} 0
+ {tq(12, 0.9) - 10p} 0 {tq(12, 0.9)} 1 {tq(12, 0.9) + 10p} 0)
Vsp sp 0 PWL(0 0 {tq(14, 0)} 0 {tq(14, 0) + 1p} 1 {tq(14, 1)} 1 {tq(14, 1) + 1p} 0)
Bqp 0 iop I = {qtest} / 10p * v(tp) / 2 + {qtest} / tw * v(sp) / 2
Bqn ion 0 I = {qtest} / 10p * v(tp) / 2 + {qtest} / tw * v(sp) / 2

* the corner's own C_int: an equal cap_cmim ramped at 1 V/ns for 1 ns
Vramp rmp 0 PWL(0 0 1n 0 2n 1)
* the reference charge: 10 fC in 20 ps onto vip (out of vin), in cycle 16's hold
Vrf rf 0 PWL(0 0 163.995n 0 164.005n 1 164.015n 1 164.025n 0)
Brp 0 vip I = 10f / 20p * v(rf) / 2
Brn vin 0 I = 10f / 20p * v(rf) / 2
XCdum rmp 0 cap_cmim w=20u l=20u

.save v(vip) v(vin) v(gate) v(xint.phi) v(vhalf) i(Vramp)

.control
* first run: one cycle, the integration switch's window (phi at VDD/2) after the GATE pin's
tran 5p 14n 0 20p
meas tran t_on when v(xint.phi) = v(vhalf) rise=2
meas tran t_off when v(xint.phi) = v(vhalf) fall=2
let t_on_ps = (t_on - 11.525n) * 1e12
let t_off_ps = (t_off - 11.525n) * 1e12
let ton_s = t_on - 11.525n
let toff_s = t_off - 11.525n
alterparam ton = $&ton_s
alterparam toff = $&toff_s
set tons = "$&ton_s"
set toffs = "$&toff_s"
set tonps = "$&t_on_ps"
set toffps = "$&t_off_ps"
reset
tran 5p 200n 0 20p
let vd = v(vip) - v(vin)
meas tran iramp avg i(Vramp) from=1.3n to=1.9n
let c_ci = abs(iramp) / 1e9
let c_ci_ff = c_ci * 1e15
* vip - vin at the latch, cycles 3 to 15
meas tran v3 find vd at=34.9n
meas tran v4 find vd at=44.9n
meas tran v5 find vd at=54.9n
meas tran v6 find vd at=64.9n
meas tran v7 find vd at=74.9n
meas tran v8 find vd at=84.9n
meas tran v9 find vd at=94.9n
meas tran v10 find vd at=104.9n
meas tran v11 find vd at=114.9n
meas tran v12 find vd at=124.9n
meas tran v13 find vd at=134.9n
meas tran v14 find vd at=144.9n
meas tran v15 find vd at=154.9n
meas tran v16 find vd at=164.9n
meas tran v17 find vd at=174.9n
let c_int = 10f / abs(v16 - (v15 + v17) / 2)
meas tran v18 find vd at=184.9n
meas tran v19 find vd at=194.9n
let lsb_fc = -(v18 - (v17 + v19) / 2) * c_int * 1e15
let c_int_ff = c_int * 1e15
let t14e = 141.575n + $toffs
meas tran v14e find vd at=$&t14e
* injected as the squarer's signal: vip - vin rises by the kept charge over C_int
let kept_01 = (v4 - (v3 + v5) / 2) * c_int / 10f
let kept_03 = (v6 - (v5 + v7) / 2) * c_int / 10f
let kept_05 = (v8 - (v7 + v9) / 2) * c_int / 10f
let kept_07 = (v10 - (v9 + v11) / 2) * c_int / 10f
let kept_09 = (v12 - (v11 + v13) / 2) * c_int / 10f
let kept_spread = (v14 - (v13 + v15) / 2) * c_int / 10f
let droop = 1 - (v14 - (v13 + v15) / 2) / (v14e - (v13 + v15) / 2)
let kept_min = min(min(min(kept_01, kept_03), min(kept_05, kept_07)), min(kept_09, kept_spread))
let kept_max = max(max(max(kept_01, kept_03), max(kept_05, kept_07)), max(kept_09, kept_spread))
let kept_ci_min = kept_min * c_ci / c_int
let flatness = kept_min / kept_max
let zero_fc = v13 * c_int * 1e15
let t_on_ps = $tonps
let t_off_ps = $toffps
print t_on_ps t_off_ps c_ci_ff c_int_ff zero_fc
print kept_01 kept_03 kept_05 kept_07 kept_09 kept_spread
print kept_min kept_max flatness droop kept_ci_min lsb_fc
.endc
.end
