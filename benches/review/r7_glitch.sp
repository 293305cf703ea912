AUTIR review R7: a 30 ns EN-low glitch in the middle of the search, then a fresh calibration
* Design review R7: EN low at any time resets the logic and powers down at once, and a new
* EN starts a fresh calibration (AUTIR architecture, Timing). A review run, not a sign-off bench.
* The wake bench (benches/wake.sp: same sources, bench reference, VTH at 0 V, seeded noise)
* with EN: rising at 7 ns; low from 177 to 207 ns (CLK low at both edges), in the search's
* sixth window (the search runs over the cycles from 120 to 250 ns); high again until
* 527 ns, after the second VALID (about 471 ns), four empty windows and the reference charge's
* three; then low again,
* where VALID must fall. VALID is still low at the glitch (it rises only after the
* search), so its fall is measured at the second EN fall.
* Figures (measure/review_post.py glitch):
*   valid_at_glitch_v          VALID at the glitch's EN fall (V; low, mid-search)
*   code_3ns_after_glitch      the trim code 3 ns after EN falls (the reset value is 32)
*   cal_3ns_after_glitch_v     CAL then (V; high in reset)
*   t_valid_after_glitch_ns    from the second EN rise (207 ns) to VALID, both at 50 %
*   trim_code, residual_fc     the final code and the mean vip - vin over the four empty
*                              windows after VALID (on C_int, comparator offset not subtracted)
*   valid_fall_ns              from the EN fall at 527 ns to VALID's fall, both at 50 %
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/package.spice

* the board's supply; the macro's pads reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice)
Vdd brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd} 177n {vdd} 177.05n 0 207n 0 207.05n {vdd}
+ 527n {vdd} 527.05n 0)
* VTH from the bench, referred to the macro's VSS pad as the pin is (architecture, Macro
* ports), through a source resistance of 1 kOhm: the threshold plate's 30 fF charges through
* it in tens of ps; an ideal source on the pin stopped the transient at fast_hot on the
* package (notes/vth-ideal-source-timestep.md)
Rvth vth_src vth 1k
Vth vth_src vss 0
* bench reference: own supply, 50 uA with a compliance of a few tens of mV
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
* RF source at 0 V, 50 ohm (no pulses: no RF noise, as in wake)
Rs brd_rfin 0 50

Xrx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u n_samp=0.27u

* C_int, the integration node's capacitance at the latch: a reference charge of 50 fC put
* on vip/vin in the hold of cycle 51 (at 514.0 ns), over the change of vip - vin against
* cycles 50 and 52
Vqr qr 0 PWL(0 0 513.995n 0 514.005n 1 514.015n 1 514.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2
.save v(vdd) v(en) v(valid) v(xrx.vip) v(xrx.vin) v(xrx.cal)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
.tran 10p 537n 0 50p

.control
run
let vd = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vd at=504.9n
meas tran vqr find vd at=514.9n
meas tran vqb find vd at=524.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
* waveforms for measure/review_post.py on a 10 ps grid
linearize v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal)
set wr_singlescale
set wr_vecnames
wrdata glitch_wave.txt v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal)
.endc
.end
