AUTIR rx: wake-up, calibration, then 16 PRBS bits at 10 mV and 16 at 70 mV on transistors
* The whole macro (spice/autir_rx.spice) with the controller in d_cosim (make rtl builds it).
* Bench: 50 ohm RF source swinging twice the available voltage (benches/rx_stimulus.inc,
* generated), CLK 100 MHz with 50 ps edges, GATE 1.0 ns from 1.5 ns after each CLK rise,
* IREF 50 uA from the bench's own supply through a source with about 30 mV of compliance,
* EN rising at 7 ns (CLK low). Data from cycle 32 on (320 ns, after VALID), one bit a cycle;
* the pulse centres lie 2.05 ns after the CLK rise, so that after the LNA they reach the
* squarer late in the window, where the integrator loses least of their charge.
* Seeded noise (design review R1): trrandom at RFIN, the 50 ohm source's noise times the
* LNA's noise factor (NF 2.06 dB from the noise bench at typical: one value per
* 25 ps, sigma 0.16 mV); trrandom currents at iop and ion sized by the bbnoise bench at
* typical (white 0.50 uA per 100 ps, sampled 0.32 uA per cycle).
* Figures (measure/rx_post.py, run by signoff as this bench's post): errors_10mv and
* errors_70mv (DOUT sampled mid-cycle after the register edge that follows each window; a missing decision - VALID low, or DOUT between 10% and 90% of VDD -
* counts as an error), power_mw (VDD pin, data part), t_valid_ns (EN to VALID at 50%),
* q10_fc (mean vip - vin at the latch over 10 mV '1' windows less the mean over empty ones,
* as charge on the 150 fF integration capacitor), q_th_fc (minus the mean over empty 10 mV-
* set windows: the threshold's effective charge, residual included), q1_min_fc, q0_max_fc,
* margin1_sigma and margin0_sigma (q1_min and -q0_max over sigma_n = 0.50 fC from bbnoise at
* typical, before charge sharing, so these margins are conservative), cm_end_v (window-end
* common mode), trim_code.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/rx_stimulus.inc

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd})
Vth vth 0 0.30
Vhalf vhalf 0 {vdd / 2}
* bench reference: own supply, 50 uA with a compliance of a few tens of mV
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
* RF source: open-circuit PWL (rx_stimulus.inc), 50 ohm, and its seeded noise as a Norton
* current (0.16 mV / 50 ohm = 3.2 uA; a current step has no voltage discontinuity)
Rs rf_open rfin 50

Xrx vdd 0 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u n_samp=0.27u
* C_int, the integration node's capacitance at the latch (the integrator's cap_cmim with the
* comparator's input and the switches in parallel on vip/vin): a reference charge of 50 fC (large against the windows' noise) put
* on vip/vin in the hold of the empty window of cycle 29 (at 294.0 ns, after the window and
* before the latch), over the change of vip - vin against cycles 28 and 30
Vqr qr 0 PWL(0 0 293.995n 0 294.005n 1 294.015n 1 294.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2

.save v(vhalf) v(gate) v(xrx.xint.phi) v(vdd) v(en) v(clk) v(valid) v(dout) v(rfin) v(xrx.sq_in) v(xrx.vip) v(xrx.vin) v(xrx.cmp) i(Vdd)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
.tran 10p 660n 0 50p

.control
run
let vdq = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vdq at=284.9n
meas tran vqr find vdq at=294.9n
meas tran vqb find vdq at=304.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
* the gate path: GATE pin to the integration switch (phi), both at VDD/2, first data cycle
* (phi's first rise is cycle 1's: EN holds the gated GATE low in cycle 0)
meas tran tg when v(gate) = v(vhalf) rise=33
meas tran tp when v(xrx.xint.phi) = v(vhalf) rise=32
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
