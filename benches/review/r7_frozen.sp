AUTIR review R7: zero-level with the trim code frozen at 32 and CAL high, EN to 2 us
* Design review R7 (calibration trimmed an offset that was still moving): by the first
* search decision the zero-level, with the code frozen, must be within 1/4 LSB of its
* final value (AUTIR architecture, Timing). A review run, not a sign-off bench.
* The macro's controller can't be frozen, so this deck builds the receiver from the leaf
* blocks exactly as spice/autir_rx.spice does (pin gates, dump, bias, lna, squarer,
* integrator, trim DAC, comparator), with the trim bits and CAL from fixed sources in
* place of the d_cosim controller: code 32 (t5 high) and CAL high from t = 0, as the
* controller holds them from EN low through the bias wait. No seeded noise, so that the
* drift shows. RFIN through 50 ohm to 0 V, VTH at 0 V (CAL high selects vss anyway).
* EN rises at 7 ns (CLK low), as in wake and rx. At 2000.7 ns (the controller's 0.7 ns
* after the CLK edge) t0 rises, code 33, for six windows: the step from the last windows
* at 32 measures one LSB in this run.
* Figures (measure/review_post.py frozen): drift_first_lsb = (zero-level in the first
* search window, the cycle from 120 ns whose decision the controller reads at 130 ns,
* EN + 123 ns, minus the zero-level at 2 us, the mean of the five windows before 2000 ns)
* over the LSB; drift_last_lsb, the same for the last search window (cycle from 240 ns);
* drift_max_after_lsb, the largest |zero-level - zero-level at 2 us| from the first search
* window on; z_first_fc, z_2us_fc, lsb_fc. Zero-level = vip - vin 4.9 ns after each CLK
* rise, as charge on C_int (the integration node, measured at the end by a reference
* charge); the comparator's own input
* offset is not in it. The run log lists the zero-level of every cycle.
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice

* the board's supply; the macro's pads reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), as autir_rx's blocks do
Vdd brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd})
* VTH from the bench, referred to the macro's VSS pad as the pin is (architecture, Macro
* ports), through a source resistance of 1 kOhm: the threshold plate's 30 fF charges through
* it in tens of ps; an ideal source on the pin stopped the transient at fast_hot on the
* package (notes/vth-ideal-source-timestep.md)
Rvth vth_src vth 1k
Vth vth_src vss 0
* bench reference: own supply, 50 uA with a compliance of a few tens of mV
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Rs brd_rfin 0 50

* frozen trim code and CAL (in place of the controller): 32, then 33 from 2000.7 ns
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 PWL(0 0 2000.65n 0 2000.75n {vdd})
Vcal cal 0 {vdd}

* --- the blocks as in spice/autir_rx.spice ----------------------------------------------
Xclkg clk_g en clk vdd vss sg13g2_and2_2
Xgateg gate_g en gate vdd vss sg13g2_and2_1
Xdly1 clk_d1 clk_g vdd vss sg13g2_dlygate4sd3_1
Xdly2 clk_d2 clk_d1 vdd vss sg13g2_dlygate4sd3_1
Xdly3 clk_d3 clk_d2 vdd vss sg13g2_dlygate4sd3_1
Xdump dump clk_g clk_d3 vdd vss sg13g2_nor2_1
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vdd vss bias
Xlna rfin sq_in nb_lna vdd_lna vss lna
Xsup vdd vss vss2 supply
Xsq sq_in iop ion nb_sq vdd vss squarer
Xint iop ion vip vin gate_g dump nb_int vdd vss integrator
Xdac t0 t1 t2 t3 t4 t5 cal gate_g iop ion nb_dac vdd vss trim_dac
Xcmp vip vin vth cal clk_g dump cmp nb_cmp vdd vss comparator

* C_int, the integration node's capacitance at the latch: a reference charge of 50 fC put
* on vip/vin in the hold of cycle 208 (at 2084.0 ns), over the change of vip - vin against
* cycles 207 and 209
Vqr qr 0 PWL(0 0 2083.995n 0 2084.005n 1 2084.015n 1 2084.025n 0)
Bqrp 0 vip I = 50f / 20p * v(qr) / 2
Bqrn vin 0 I = 50f / 20p * v(qr) / 2
.save v(vdd) v(en) v(vip) v(vin)
.tran 10p 2100n 0 50p

.control
run
let vd = v(vip) - v(vin)
meas tran vqa find vd at=2074.9n
meas tran vqr find vd at=2084.9n
meas tran vqb find vd at=2094.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
* waveforms for measure/review_post.py on a 10 ps grid
linearize v(en) v(vdd) vd
set wr_singlescale
set wr_vecnames
wrdata frozen_wave.txt v(en) v(vdd) vd
.endc
.end
