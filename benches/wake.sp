AUTIR wake: EN to VALID, calibration on empty windows, then 12 empty windows
* The whole macro (spice/autir_rx.spice) with the controller in d_cosim (make rtl builds it).
* Bench as benches/rx.sp without data: CLK 100 MHz with 50 ps edges, GATE 1.0 ns from
* 1.5 ns after each CLK rise, IREF 50 uA from the bench's own supply through a source with
* about 30 mV of compliance, EN rising at 7 ns (CLK low). RFIN through the 50 ohm source
* to 0 V: every window is empty.
* Seeded noise as in rx (design review R1): the macro's trrandom currents at iop and ion
* (white 0.73 uA per 250 ps, 0.27 uA per cycle: bbnoise's largest corners). No RF noise:
* without pulses its own square moves a window by about 3e-4 of Q10 (benches/gen_rx_stimulus.py).
* VTH at 0 V: after VALID (CAL low) the threshold adds no charge and the half-LSB rounding
* cell is off, so the empty windows after VALID show the zero-level the trim left.
* Figures (measure/wake_post.py, run by signoff as this bench's post):
*   t_valid_ns   EN to VALID, both at 50 % of VDD (the t_valid row, <= 300 ns)
*   trim_code    the final code, read from the trim bits in the windows after VALID
*   residual_fc  the mean of vip - vin 4.9 ns after each CLK rise (just before the latch)
*                over the 12 empty windows after VALID, as charge on C_int (the
*                integration node's capacitance, measured below). The comparator's own input offset is not
*                subtracted: the residual is the level at the integrator, not the
*                comparator's input-referred error.
*   sigma_q_fc   the standard deviation of those 12 values (noise, with any drift)
* One LSB as charge is not a figure here: the code can't be stepped after VALID, and a fit
* over the search windows is biased while the zero-level still moves during the search
* (design review R7). The review decks in benches/review/ measure it.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/package.spice

* the board's supply; the macro's pads reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice)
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
* RF source at 0 V, 50 ohm, and its seeded noise as a Norton current (as in rx)
Rs brd_rfin 0 50

Xrx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u n_samp=0.27u
* C_int, the integration node's capacitance at the latch (the integrator's cap_cmim with the
* comparator's input and the switches in parallel on vip/vin): a reference charge of 50 fC
* (large against the windows' noise) put on vip/vin in the hold of the empty window of cycle 40 (at 404.0 ns, after the window and
* before the latch), over the change of vip - vin against cycles 39 and 41 (after the 12
* empty windows that the figures use)
Vqr qr 0 PWL(0 0 403.995n 0 404.005n 1 404.015n 1 404.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2


.save v(vdd) v(en) v(valid) v(xrx.vip) v(xrx.vin) v(xrx.cal)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
* VALID about 271 ns (the 27th CLK edge); the 12th empty window after it latches at about
* 385 ns, the reference charge's windows at 395 to 415 ns
.tran 10p 418n 0 50p

.control
run
let vdq = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vdq at=394.9n
meas tran vqr find vdq at=404.9n
meas tran vqb find vdq at=414.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
let vd = v(xrx.vip) - v(xrx.vin)
* waveforms for measure/wake_post.py on a 10 ps grid
linearize v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(en) v(valid) v(vdd) vd v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0) v(xrx.cal)
.endc
.end
