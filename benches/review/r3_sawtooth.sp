AUTIR review R3: calibration rounding, offset swept over three LSB in seven calibrations
* Design review R3 (the search truncated): with the half-LSB rounding cell the residual
* after trim must follow a +-1/2 LSB sawtooth as an injected offset is swept (AUTIR
* architecture, Blocks and budgets: with rounding, within +-1/2 LSB). A review
* run, not a sign-off bench.
* The wake bench (benches/wake.sp: same sources, bench reference, VTH at 0 V, seeded noise
* n_white 0.73 uA and n_samp 0.27 uA) with seven calibrations in
* one transient: EN rises at 7 ns and then every 360 ns (CLK low), falls 320 ns after each
* rise, after VALID (the 27th CLK edge, about 264 ns after EN) and six empty windows, and
* stays low 40 ns (power-down) before the next. The offset is the macro's i_os source (spice/autir_rx.spice: a current of i_os
* drawn from iop while the gated GATE is high), placed here at the bench on the macro's
* nets with the same equation, because it must change between calibrations: an
* alterparam + reset loop does not work with the controller in d_cosim (after a reset
* the co-simulated controller no longer runs: trim, CAL and VALID stay at 0; see the
* note on the controller after a reset). The macro's own i_os stays 0. Values: -2.4 to
* +2.4 uA in 0.8 uA steps (one LSB is 1.6 uA of window current, 4 unit cells of 0.4 uA in
* spice/trim_dac.spice), centred on i_os = 0, each set in the power-down gap before its
* calibration. The last EN stays high 50 ns longer for the reference charge (below).
* Figures (measure/review_post.py r3): the run log lists, for each value, the final code
* and the residual (mean vip - vin 4.9 ns after each CLK rise over the six empty windows
* after VALID, as charge on C_int, comparator offset not subtracted) in fC,
* then in LSB. One LSB (lsb_fc) comes from the sweep itself: a least-squares fit of
* residual = a - k i_os - lsb (code - mean code) over the seven calibrations (k is
* slope_fc_per_ua). sawtooth_max_lsb is the largest |residual| in LSB: +-1/2 LSB plus
* noise (about 0.04 fC a window in the wake bench at typical, so the mean of six windows
* carries about 0.1 LSB). codes_spanned is the range of final codes.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/package.spice

* the board's supply; the macro's pads reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice)
Vdd brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd} 327n {vdd} 327.05n 0 367n 0
+ 367.05n {vdd} 687n {vdd} 687.05n 0 727n 0 727.05n {vdd} 1047n {vdd}
+ 1047.05n 0 1087n 0 1087.05n {vdd} 1407n {vdd} 1407.05n 0 1447n 0
+ 1447.05n {vdd} 1767n {vdd} 1767.05n 0 1807n 0 1807.05n {vdd} 2127n {vdd}
+ 2127.05n 0 2167n 0 2167.05n {vdd} 2537n {vdd} 2537.05n 0)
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

* the offset (uA), stepped in the EN-low gaps, and the macro's i_os equation on its nets
Vios ios 0 PWL(0 -2.4 344n -2.4 345n -1.6 704n -1.6 705n -0.8 1064n -0.8
+ 1065n 0 1424n 0 1425n 0.8 1784n 0.8 1785n 1.6 2144n 1.6
+ 2145n 2.4)
Bos xrx.iop 0 I = 1u * v(ios) * v(xrx.gate_g) / {vdd}

* C_int, the integration node's capacitance at the latch: a reference charge of 50 fC put
* on vip/vin in the hold of cycle 250 (at 2504.0 ns), over the change of vip - vin against
* cycles 249 and 251 (after the last calibration's six empty windows, 243 to 248)
Vqr qr 0 PWL(0 0 2503.995n 0 2504.005n 1 2504.015n 1 2504.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2
.save v(vdd) v(en) v(valid) v(xrx.vip) v(xrx.vin) v(xrx.cal) v(ios)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
.tran 10p 2518n 0 50p

.control
run
let vd = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vd at=2494.9n
meas tran vqr find vd at=2504.9n
meas tran vqb find vd at=2514.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
* waveforms for measure/review_post.py on a 10 ps grid
linearize v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal) v(ios)
set wr_singlescale
set wr_vecnames
wrdata r3_wave.txt v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal) v(ios)
.endc
.end
