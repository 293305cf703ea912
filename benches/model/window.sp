AUTIR model transistor window: one 10 mV pulse through the receiver's chain, charge on C_int
* What the model is judged against: the receiver's analog chain on transistors, as in
* spice/autir_rx.spice and benches/rx.sp, from the 50 ohm source to the comparator's input:
* the LNA with its ladder (spice/lna.spice, the drawn core extracted), the squarer
* (extracted), the integrator, the trim DAC at code 32 and the comparator, with the top
* level's pin gates and dump timing from the kit's cells (EN high), CAL low and VTH 0.50 V
* (reception). Bias as in the model's block runs: the LNA's ideal servo of the lna and
* noise benches, ideal currents into the other nb_* ports.
* CLK 100 MHz (rise at 0), GATE 1.0 ns from 1.5 ns (50 ps edges) as in rx. The source
* (pulse.inc, written by model/bench.py from the model's own pulse, measure/stimulus.py)
* swings twice the available voltage: one monocycle of 10 mV available peak centred OFFSET
* (benches/gen_rx_stimulus.py, 2.21 ns) after the CLK rise of cycle 4, no noise.
* Cycles 3 and 5 are empty; cycle 6 carries a reference charge of 10 fC put on vip/vin in
* the hold (at 4.0 ns) for C_int; cycle 7 is empty.
* Printed: c_int_ff, t_off_s (phi opens, from the CLK rise, cycle 4), q_end_fc (the pulse's
* charge at the window's end, phi's fall + 50 ps: vip - vin less the mean of cycles 3 and 5
* at the same time, times C_int), q_latch_fc (the same at the latch, 4.9 ns), zero_vth_fc
* (the empty windows' level at the window's end).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include pulse.inc

* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Xsup vdd vss vss2 supply
VDDL vdd_lna vddl 0
Hsns isns 0 VDDL 1
Rsf isns isf 1k
Csf isf 0 1
Bsrv vdd nb_lna I = max(0, 100u + 5 * (5.32m - v(isf)))
Isq vdd nb_sq 50u
Iint vdd nb_int 20u
Idac vdd nb_dac 10u
Icmp vdd nb_cmp 20u
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Vhalf vhalf 0 {vdd / 2}
Xclkg clk_g vdd clk vdd vss sg13g2_and2_2
Xgateg gate_g vdd gate vdd vss sg13g2_and2_1
Xdly1 clk_d1 clk_g vdd vss sg13g2_dlygate4sd3_1
Xdly2 clk_d2 clk_d1 vdd vss sg13g2_dlygate4sd3_1
Xdly3 clk_d3 clk_d2 vdd vss sg13g2_dlygate4sd3_1
Xdump dump clk_g clk_d3 vdd vss sg13g2_nor2_1
Vcal cal 0 0
Vvth vth 0 0.50
Vt5 t5 0 {vdd}
Vt0 tlo 0 0

Rs rf_open brd_rfin 50
XLNA rfin sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdd vss squarer
Xint iop ion vip vin gate_g dump nb_int vdd vss integrator
Xdac tlo tlo tlo tlo tlo t5 cal gate_g iop ion nb_dac vdd vss trim_dac
Xcmp vip vin vth cal clk_g dump cmp nb_cmp vdd vss comparator

* the reference charge: 10 fC in 20 ps onto vip (out of vin), in cycle 6's hold
Vqr qr 0 PWL(0 0 63.995n 0 64.005n 1 64.015n 1 64.025n 0)
Bqrp 0 vip I = 10f / 20p * v(qr) / 2
Bqrn vin 0 I = 10f / 20p * v(qr) / 2

.save v(vip) v(vin) v(xint.phi) v(vhalf) v(rfin) v(sq_in)
.control
set num_threads=1
tran 5p 80n 0 10p
let vd = v(vip) - v(vin)
meas tran va find vd at=54.9n
meas tran vr find vd at=64.9n
meas tran vb find vd at=74.9n
let c_int = 10f / abs(vr - (va + vb) / 2)
* phi's fall in cycle 4: its fifth (cycles 0 to 4)
meas tran t_off when v(xint.phi) = v(vhalf) fall=5
let t_off_s = t_off - 40n
let te3 = t_off - 10n + 50p
let te4 = t_off + 50p
let te5 = t_off + 10n + 50p
meas tran ve3 find vd at=$&te3
meas tran ve4 find vd at=$&te4
meas tran ve5 find vd at=$&te5
meas tran vl3 find vd at=34.9n
meas tran vl4 find vd at=44.9n
meas tran vl5 find vd at=54.9n
let q_end_fc = (ve4 - (ve3 + ve5) / 2) * c_int * 1e15
let q_latch_fc = (vl4 - (vl3 + vl5) / 2) * c_int * 1e15
let zero_vth_fc = (ve3 + ve5) / 2 * c_int * 1e15
let c_int_ff = c_int * 1e15
print c_int_ff t_off_s q_end_fc q_latch_fc zero_vth_fc
set wr_singlescale
set wr_vecnames
set numdgt=10
linearize v(rfin) v(sq_in) vd
wrdata window_wave.txt v(rfin) v(sq_in) vd
.endc
.end
