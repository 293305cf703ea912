AUTIR review R7: the rx data set from 1 us on (rx with its data 680 ns later)
* Design review R7: the zero-level must not walk after VALID. This is benches/rx.sp with the
* data set starting at cycle 100 (1 us) instead of 32 (benches/rx_late_stimulus.inc, generated),
* everything else as there, the times below moved with it. A review run, not a sign-off bench.
* The whole macro (spice/autir_rx.spice) with the controller in d_cosim (make rtl builds it).
* Bench: 50 ohm RF source swinging twice the available voltage (benches/rx_stimulus.inc,
* generated), CLK 100 MHz with 50 ps edges, GATE 1.0 ns from 1.5 ns after each CLK rise,
* IREF 50 uA from the bench's own supply through a source with about 30 mV of compliance,
* EN rising at 7 ns (CLK low). Data from cycle 100 on (1 us, long after VALID), one bit a cycle;
* each pulse is centred 2.14 ns after the CLK rise, so that its charge reaches the squarer's
* outputs at the centre of the gate as the integration switch sees it (the derivation is in
* benches/gen_rx_stimulus.py; this bench prints t_gate_switch_ps, the GATE pin to the switch).
* Seeded noise (design review R1, F4): the 50 ohm source's noise times the LNA's noise
* factor (NF 2.62 dB, the noise bench's largest) in the generated source around each pulse;
* trrandom currents at iop and ion from the bbnoise bench, the largest of the four corners:
* white 0.73 uA per 250 ps (fast_hot), and 0.27 uA per cycle (slow_hot) for the auto-zero's
* hold and the comparator.
* Threshold (design review R5, G4, G5): VTH 0.50 V at every corner and seed, the same value
* in mc. The threshold charge Q_th (C_th x VTH as it reaches C_int) must lie between the
* residual's 99.9 % point plus 5 sigma_n and Q10 less 5 sigma_n, each bound at its own worst
* corner, with the cap_cmim corner in Q_th (runs of 2026-12-21, merged extracted cores):
*   lower bound: the controller's bench at the largest sigma_n / LSB (0.36) gives a 99.9 %
*     point of 1.19 LSB; one LSB is 1.35 fC at fast_hot (int_weight), so 1.61 fC; plus
*     5 sigma_n (0.449 fC, bbnoise's largest) = 3.9 fC;
*   upper bound: Q10 at slow_hot (the lowest, 27.8 fC) less 5 sigma_n = 25.6 fC;
*   Q_th per volt of VTH (rx at 0.30 V): 20.0 fC/V at fast_hot (cap bcs), 22.6 at typ,
*     24.9 at slow_hot and 25.2 at slow_cold (cap wcs);
*   so VTH lies in [3.9 / 20.0, 25.6 / 24.9] = [0.20, 1.03] V. 0.50 V puts Q_th at about
*     10 fC at fast_hot (6 fC, 13 sigma_n, above the lower bound) and 12.5 fC at slow_hot
*     (13 fC below the upper one). It sits below the window's middle (0.65 V, where the
*     two margins are alike) because the threshold also sets the sensitivity: a '1' is lost
*     where its charge, which grows as the amplitude squared, falls to Q_th; the model's
*     scan at typ (notes/ber-stretch-threshold.md) gives BER 1e-3 at 5.36 mV with 0.65 V
*     and 4.75 mV with 0.50 V, against the stretch row's 5 mV, while every margin stays
*     above 13 sigma_n.
* Figures (measure/rx_post.py, run by signoff as this bench's post): errors_10mv and
* errors_70mv (DOUT sampled mid-cycle after the register edge that follows each window; a
* missing decision - VALID low, or DOUT between 10% and 90% of VDD - counts as an error),
* power_mw (VDD pin, data part), t_valid_ns (EN to VALID at 50%), c_int_ff (below), q10_fc
* (mean vip - vin at the latch over 10 mV '1' windows less the mean over empty ones, as
* charge on C_int), q_th_fc (minus the mean over empty 10 mV-set windows: the threshold's
* effective charge, residual included), q1_min_fc, q0_max_fc, margin1_sigma (the mean 10 mV
* '1' above the decision) and margin0_sigma (the decision above the mean empty window), each
* in sigma_n (measure/rx_post.py) and counted from the residual, residual_fc (the mean of
* the four windows with VTH at 0 V after the data: the calibrated level, at which the
* comparator flips), isi_fc (the empty windows right after a 70 mV '1' against
* the other empty windows; design review F3), cm_end_v (window-end common mode), trim_code.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/package.spice
.include $ROOT/benches/rx_late_stimulus.inc

* the board's supply; the macro's pads reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice)
Vdd brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd})
* VTH 0.50 V; after the last data window (cycle 131) it drops to 0 V, so that the four empty
* windows of cycles 133 to 136 show the level at which the comparator decides (the residual)
* VTH from the bench, referred to the macro's VSS pad as the pin is (architecture, Macro
* ports), through a source resistance of 1 kOhm: the threshold plate's 30 fF charges through
* it in tens of ps; an ideal source on the pin stopped the transient at fast_hot on the
* package (notes/vth-ideal-source-timestep.md)
Rvth vth_src vth 1k
Vth vth_src vss PWL(0 0.50 1326n 0.50 1326.1n 0)
Vhalf vhalf 0 {vdd / 2}
* bench reference: own supply, 50 uA with a compliance of a few tens of mV
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
* RF source: open-circuit PWL with its seeded noise (rx_stimulus.inc), 50 ohm
Rs rf_open brd_rfin 50

Xrx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u n_samp=0.27u
* C_int, the integration node's capacitance at the latch (the integrator's cap_cmim with the
* comparator's input and the switches in parallel on vip/vin): a reference charge of 50 fC
* (large against the windows' noise) put on vip/vin in the hold of the empty window of cycle 29 (at 294.0 ns, after the window and
* before the latch), over the change of vip - vin against cycles 28 and 30
Vqr qr 0 PWL(0 0 973.995n 0 974.005n 1 974.015n 1 974.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2

.save v(vhalf) v(gate) v(xrx.xint.phi) v(vdd) v(en) v(clk) v(valid) v(dout) v(rfin) v(xrx.sq_in) v(xrx.vip) v(xrx.vin) v(xrx.cmp) i(Vdd)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
.tran 10p 1370n 0 50p

.control
run
let vdq = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vdq at=964.9n
meas tran vqr find vdq at=974.9n
meas tran vqb find vdq at=984.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
* the gate path: GATE pin to the integration switch (phi), both at VDD/2, first data cycle
* (phi's first rise is cycle 1's: EN holds the gated GATE low in cycle 0)
meas tran tg when v(gate) = v(vhalf) rise=101
meas tran tp when v(xrx.xint.phi) = v(vhalf) rise=100
let t_gate_switch_ps = (tp - tg) * 1e12
print t_gate_switch_ps
let vd = v(xrx.vip) - v(xrx.vin)
let vcm = (v(xrx.vip) + v(xrx.vin)) / 2
let idd = i(Vdd)
* waveforms for measure/rx_post.py on a 10 ps grid (the latch samples sit in flat parts)
linearize v(en) v(valid) v(dout) vd vcm idd v(vdd) v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(rfin) v(xrx.sq_in)
set wr_singlescale
set wr_vecnames
wrdata rx_wave.txt v(en) v(valid) v(dout) vd vcm idd v(vdd) v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(rfin) v(xrx.sq_in)
.endc
.end
