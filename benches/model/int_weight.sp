AUTIR model block run: the integrator's weight over the gate, droop, C_int, trim step, threshold
* The model bench's own copy of the int_weight bench's circuit (benches/int_weight.sp):
* squarer (extracted), integrator, trim DAC and comparator as in the receiver
* (spice/autir_rx.spice), with its pin gates and dump timing from the kit's cells (EN high),
* ideal bias currents into the nb_* ports, sq_in held at a DC level, the trim code at 32, CAL
* low and VTH at 0.50 V (the receiver in reception).
* CLK 100 MHz (rise at 0, fall at 5 ns, where the comparator latches), GATE high 1.5 to
* 2.5 ns with 50 ps edges, the dump made as the top level makes it.
* A test charge stands for the squarer's signal: a differential current pulse of qtest
* (half more sunk from ion, half less from iop, as the squarer does for a pulse; a 20 ps
* triangle) at iop/ion. The weight w(t) is the kept share of a test charge injected at time t
* after the CLK rise, read at the window's end (the integration switch phi opening, which a
* first short run measures, + 50 ps): 19 points from 1.25 ns (before GATE rises at the pin)
* to 3.5 ns (after phi has opened at every corner), every 0.125 ns, one a cycle in cycles 4
* to 25 in fives; the empty cycles 3, 9, 15, 21 and 26 between give the zero-level,
* interpolated to each injected cycle. Charge that comes while the auto-zero is closed
* (before GATE) is partly taken by it: the first points may read below zero.
* Printed (figures "name = value"), and the table "weight j t_s w_end w_latch":
*   t_on_s, t_off_s  the integration switch phi closes and opens (VDD/2), from the CLK rise
*   c_int_ff        the integration node's capacitance at the latch: a reference charge of
*                   10 fC put on vip/vin in the hold of cycle 28 (at 4.0 ns)
*   lsb_fc          the trim DAC's step: code 33 in cycle 30 against 32 in cycles 29 and 31
*   zero_fc         the empty window's charge with VTH at 0 V (cycles 32 to 34), the level
*                   that the calibration trims; zero_vth_fc the same with VTH at 0.50 V
*   qth_fc          the threshold's charge at VTH 0.50 V: zero_fc - zero_vth_fc
*   droop           1 - w_latch / w_end at the point nearest the window's centre
*   iop_dc_v, ion_dc_v  iop and ion at the operating point (the squarer block run's level)
* Charges are (vip - vin) x C_int, as int_weight and rx read them.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param qtest=10f
Vdd vdd 0 {vdd}
Isq vdd nb_sq 50u
Iint vdd nb_int 20u
Idac vdd nb_dac 10u
Icmp vdd nb_cmp 20u
Vsq sq_in 0 0.9
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Vhalf vhalf 0 {vdd / 2}
* pin gates and dump, as in spice/autir_rx.spice (EN high)
Xclkg clk_g vdd clk vdd 0 sg13g2_and2_2
Xgateg gate_g vdd gate vdd 0 sg13g2_and2_1
Xdly1 clk_d1 clk_g vdd 0 sg13g2_dlygate4sd3_1
Xdly2 clk_d2 clk_d1 vdd 0 sg13g2_dlygate4sd3_1
Xdly3 clk_d3 clk_d2 vdd 0 sg13g2_dlygate4sd3_1
Xdump dump clk_g clk_d3 vdd 0 sg13g2_nor2_1
Vcal cal 0 0
* VTH 0.50 V, 0 V from 315 ns (cycle 31's dump sets cycles 32 on); cycles 32 to 34 read it
Vvth vth 0 PWL(0 0.50 315n 0.50 315.1n 0)
* code 32 (t5 high, the others low), 33 in cycle 30 (t0 high)
Vt5 t5 0 {vdd}
Vt0 tlo 0 0
Vtz t0 0 PWL(0 0 300.2n 0 300.25n {vdd} 309.8n {vdd} 309.85n 0)

Xsq sq_in iop ion nb_sq vdd 0 squarer
Xint iop ion vip vin gate_g dump nb_int vdd 0 integrator
Xdac t0 tlo tlo tlo tlo t5 cal gate_g iop ion nb_dac vdd 0 trim_dac
Xcmp vip vin vth cal clk_g dump cmp nb_cmp vdd 0 comparator

* test charges: 20 ps triangles of area qtest, centred at 1.25 ns + j x 0.125 ns after the
* CLK rise of cycle c(j) (j = 0 .. 18: cycles 4 to 8, 10 to 14, 16 to 20, 22 to 25)
.func tq(c, j) {c * 10n + 1.25n + j * 0.125n}
Vtp tp 0 PWL(0 0
+ {tq(4, 0) - 10p} 0 {tq(4, 0)} 1 {tq(4, 0) + 10p} 0
+ {tq(5, 1) - 10p} 0 {tq(5, 1)} 1 {tq(5, 1) + 10p} 0
+ {tq(6, 2) - 10p} 0 {tq(6, 2)} 1 {tq(6, 2) + 10p} 0
+ {tq(7, 3) - 10p} 0 {tq(7, 3)} 1 {tq(7, 3) + 10p} 0
+ {tq(8, 4) - 10p} 0 {tq(8, 4)} 1 {tq(8, 4) + 10p} 0
+ {tq(10, 5) - 10p} 0 {tq(10, 5)} 1 {tq(10, 5) + 10p} 0
+ {tq(11, 6) - 10p} 0 {tq(11, 6)} 1 {tq(11, 6) + 10p} 0
+ {tq(12, 7) - 10p} 0 {tq(12, 7)} 1 {tq(12, 7) + 10p} 0
+ {tq(13, 8) - 10p} 0 {tq(13, 8)} 1 {tq(13, 8) + 10p} 0
+ {tq(14, 9) - 10p} 0 {tq(14, 9)} 1 {tq(14, 9) + 10p} 0
+ {tq(16, 10) - 10p} 0 {tq(16, 10)} 1 {tq(16, 10) + 10p} 0
+ {tq(17, 11) - 10p} 0 {tq(17, 11)} 1 {tq(17, 11) + 10p} 0
+ {tq(18, 12) - 10p} 0 {tq(18, 12)} 1 {tq(18, 12) + 10p} 0
+ {tq(19, 13) - 10p} 0 {tq(19, 13)} 1 {tq(19, 13) + 10p} 0
+ {tq(20, 14) - 10p} 0 {tq(20, 14)} 1 {tq(20, 14) + 10p} 0
+ {tq(22, 15) - 10p} 0 {tq(22, 15)} 1 {tq(22, 15) + 10p} 0
+ {tq(23, 16) - 10p} 0 {tq(23, 16)} 1 {tq(23, 16) + 10p} 0
+ {tq(24, 17) - 10p} 0 {tq(24, 17)} 1 {tq(24, 17) + 10p} 0
+ {tq(25, 18) - 10p} 0 {tq(25, 18)} 1 {tq(25, 18) + 10p} 0)
Bqp 0 iop I = {qtest} / 10p * v(tp) / 2
Bqn ion 0 I = {qtest} / 10p * v(tp) / 2
* the reference charge: 10 fC in 20 ps onto vip (out of vin), in cycle 28's hold
Vrf rf 0 PWL(0 0 283.995n 0 284.005n 1 284.015n 1 284.025n 0)
Brp 0 vip I = 10f / 20p * v(rf) / 2
Brn vin 0 I = 10f / 20p * v(rf) / 2

.save v(vip) v(vin) v(xint.phi) v(vhalf) v(iop) v(ion)
.control
set num_threads=1
op
let iop_dc_v = v(iop)
let ion_dc_v = v(ion)
print iop_dc_v ion_dc_v
* first run: two cycles, the integration switch's window (phi at VDD/2) in cycle 1
tran 5p 14n 0 20p
meas tran t_on when v(xint.phi) = v(vhalf) rise=2
meas tran t_off when v(xint.phi) = v(vhalf) fall=2
let t_on_s = t_on - 10n
let t_off_s = t_off - 10n
set tons = "$&t_on_s"
set toffs = "$&t_off_s"
reset
* the time step is held to 10 ps: with 20 ps the transient stopped with 'timestep too
* small' at 160 ns at slow_hot (notes/model-int-weight-timestep.md)
tran 5p 350n 0 10p
let vd = v(vip) - v(vin)
* C_int from the reference charge (cycle 28 against 27 and 29, at the latch)
meas tran va find vd at=274.9n
meas tran vr find vd at=284.9n
meas tran vb find vd at=294.9n
let c_int = 10f / abs(vr - (va + vb) / 2)
* trim step: cycle 30 (code 33) against 29 and 31, at the latch
meas tran v30 find vd at=304.9n
meas tran v31 find vd at=314.9n
let lsb_fc = -(v30 - (vb + v31) / 2) * c_int * 1e15
* zero-levels at the window's end (t_off + 50 ps) and at the latch (4.9 ns): VTH 0.50 V in
* the empty cycles 3, 9, 15, 21, 26; VTH 0 V in cycles 32 to 34
compose ce values 3 9 15 21 26
let ze = vector(5)
let zl = vector(5)
let k = 0
while k < 5
  let te = ce[k] * 10n + $toffs + 50p
  let tl = ce[k] * 10n + 4.9n
  meas tran vze find vd at=$&te
  meas tran vzl find vd at=$&tl
  let ze[k] = vze
  let zl[k] = vzl
  let zk_fc = vze * c_int * 1e15
  echo zero $&k $&zk_fc
  let k = k + 1
end
let zsum = 0
let k = 32
while k < 35
  let te = k * 10n + $toffs + 50p
  meas tran vz0 find vd at=$&te
  let zsum = zsum + vz0
  let k = k + 1
end
let zero_fc = zsum / 3 * c_int * 1e15
let zero_vth_fc = mean(ze) * c_int * 1e15
let qth_fc = zero_fc - zero_vth_fc
* the weight: injection j in cycle c = 4 + 6 floor(j / 5) + (j mod 5), against the empty
* cycles before (ce[g]) and after (ce[g + 1]), interpolated by cycle
let tc = ($tons + $toffs) / 2
let dmin = 1
let j = 0
while j < 19
  let g = floor(j / 5)
  let c = 4 + 6 * g + (j - 5 * g)
  let x = (c - ce[g]) / (ce[g + 1] - ce[g])
  let te = c * 10n + $toffs + 50p
  let tl = c * 10n + 4.9n
  meas tran vse find vd at=$&te
  meas tran vsl find vd at=$&tl
  let w_end = (vse - ((1 - x) * ze[g] + x * ze[g + 1])) * c_int / 10f
  let w_latch = (vsl - ((1 - x) * zl[g] + x * zl[g + 1])) * c_int / 10f
  let t_j = 1.25n + j * 0.125n
  echo weight $&j $&t_j $&w_end $&w_latch
  if abs(t_j - tc) < dmin
    let dmin = abs(t_j - tc)
    let droop = 1 - w_latch / w_end
  end
  let j = j + 1
end
let c_int_ff = c_int * 1e15
let t_on_s = $tons
let t_off_s = $toffs
print t_on_s t_off_s c_int_ff lsb_fc zero_fc zero_vth_fc qth_fc droop
.endc
.end
