AUTIR mc: one mismatch seed - calibrate, then four empty and four 10 mV windows
* The whole macro (spice/autir_rx.spice) at typical with the kit's mismatch models (signoff
* draws one sample per seed), the same bench as rx (see benches/rx.sp) and the same seeded
* noise. EN rises at 7 ns; after VALID (the 27th CLK edge, about 271 ns, with cycle 26's
* decision) the windows of cycles 28 to 35 carry 0 1 0 1 1 0 1 0 at 10 mV
* (benches/mc_stimulus.inc, generated). VTH then drops to 0 V, so that the four empty
* windows of cycles 37 to 40 show the zero-level left by the trim.
* VTH 0.50 V, as rx (the derivation is in benches/rx.sp). Seeded noise as rx: the RF noise
* in the generated source around each pulse, white 0.73 uA per 250 ps and 0.27 uA per cycle
* at iop/ion (bbnoise's largest corners).
* Figures (measure/mc_post.py): errors (wrong or missing decisions of the eight windows; a
* missing one - VALID low, or DOUT between 10% and 90% of VDD - counts), trim_code,
* residual_fc (mean vip - vin at the latch over cycles 37 to 40, as charge on C_int: the
* level at which this seed's comparator flips, its input offset included), q10_fc, q_th_fc,
* margin1_sigma and margin0_sigma (from residual_fc, in sigma_n), c_int_ff (below).
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice
.include $ROOT/benches/package.spice
.include $ROOT/benches/mc_stimulus.inc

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
Vth vth_src vss PWL(0 0.50 362n 0.50 362.1n 0)
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Rs rf_open brd_rfin 50

Xrx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid autir_rx n_white=0.73u n_samp=0.27u
* C_int, the integration node's capacitance at the latch (the integrator's cap_cmim with the
* comparator's input and the switches in parallel on vip/vin): a reference charge of 50 fC
* (large against the windows' noise) put on vip/vin in the hold of the empty window of cycle 27 (at 274.0 ns, after the window and
* before the latch), over the change of vip - vin against cycles 26 and 28
Vqr qr 0 PWL(0 0 273.995n 0 274.005n 1 274.015n 1 274.025n 0)
Bqrp 0 xrx.vip I = 50f / 20p * v(qr) / 2
Bqrn xrx.vin 0 I = 50f / 20p * v(qr) / 2

* 1 aF from every node to ground (cshunt; a minimum-size gate here is some 0.2 fF): on
* the package the macro's potential against the board is held by the bond wires, whose
* conductance h/L vanishes as a time step shrinks, and Sparse 1.3 (KLU alike) stopped single
* seeds at typ and slow_hot with "timestep too small" (node vss or vth#branch), most right
* after a source's breakpoint; the shunt capacitance keeps every node's diagonal at C/h
* there, and each stopped deck ran through with it (notes/mc-vss-newton-tolerance.md).
.option cshunt=1e-18
.save v(vdd) v(en) v(valid) v(dout) v(xrx.vip) v(xrx.vin) i(Vdd)
.save v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5)
.tran 10p 415n 0 50p

.control
run
let vdq = v(xrx.vip) - v(xrx.vin)
meas tran vqa find vdq at=264.9n
meas tran vqr find vdq at=274.9n
meas tran vqb find vdq at=284.9n
let c_int_ff = 50 / abs(vqr - (vqa + vqb) / 2)
print c_int_ff
let vd = v(xrx.vip) - v(xrx.vin)
linearize v(en) v(valid) v(dout) vd v(vdd) v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0)
set wr_singlescale
set wr_vecnames
wrdata mc_wave.txt v(en) v(valid) v(dout) vd v(vdd) v(xrx.t5) v(xrx.t4) v(xrx.t3) v(xrx.t2) v(xrx.t1) v(xrx.t0)
.endc
.end
