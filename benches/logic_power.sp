AUTIR logic_power: the synthesised controller on transistors, a calibration and rx's data
* The calibration controller as the flow's netlist of kit cells (spice/autir_cal_cells.spice)
* alone, from a supply of its own, with the activity
* of the rx bench: CLK 100 MHz with 50 ps edges through the CLK pin gate (sg13g2_and2_2, as in
* autir_rx, with its other loads on clk_g: 15 fF), EN rising at 7 ns (CLK low), a comparator
* model on cmp, and 20 fF on each output (the trim DAC's and comparator's gates and wire, as in
* flow/constraint.sdc). Its figures give the logic's share of rx's power_mw (measure/rx_post.py
* adds it): rx runs the controller through d_cosim, which draws nothing from VDD, and the
* netlist on transistors inside rx stopped rx's operating point and costs several times its
* run time (notes/rx-logic-power.md).
* Comparator model: the decision latches at each CLK fall (5.3 ns, after the latch's delay)
* into a held node. While CAL is high (the search) it is 1 when the trim code is below 32.4,
* a zero-level 0.4 LSB above the null at code 32 (the search keeps a bit on a '1', larger
* codes push down), so the search ends at code 32 as the rx bench's does at typical (README:
* final codes 28 to 36); while CAL is low it is the window's data bit: the rx bench's 32 bits
* (benches/rx_stimulus.inc: 11011110110001101001011101110011) in cycles 32 to 63, 0 in the
* empty windows around them.
* Figures (measure/logic_post.py, the bench's post): logic_power_mw (the logic's supply over
* cycles 32 to 63, 320 to 640 ns: the data part, as rx's power_mw), logic_power_cal_mw (10 to
* 250 ns, the calibration), t_valid_ns (EN to VALID at 50 %), trim_code (at 300 ns),
* t_clk_out_ns (CLK at the pin gate's input to an output at 50 %, the largest over every
* output change from 120 ns on: the outputs' 0.7 ns budget, flow/constraint.sdc) and
* dout_errors (DOUT mid-way through the cycle after each data window's register edge against
* the bits; VALID low or DOUT between 10 % and 90 % counts as an error).
.include $ROOT/spice/autir_cal_cells.spice

Vddl vddl 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd})

* the CLK pin gate, as in autir_rx, and its other loads on clk_g
Xclkg clk_g en clk vddl 0 sg13g2_and2_2
Cclkg clk_g 0 15f

Xcal clk_g en cmp t5 t4 t3 t2 t1 t0 cal valid dout vddl 0 autir_cal_cells
Ct5 t5 0 20f
Ct4 t4 0 20f
Ct3 t3 0 20f
Ct2 t2 0 20f
Ct1 t1 0 20f
Ct0 t0 0 20f
Ccal cal 0 20f
Cvalid valid 0 20f
Cdout dout 0 20f

* --- comparator model ------------------------------------------------------------------
* data bits by cycle (cycle n from n x 10 ns), 0 outside cycles 32 to 63
Vbits bits 0 PWL(0 0 320n 0
+ 320.1n {vdd} 330n {vdd} 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n {vdd} 370n {vdd} 370.1n {vdd} 380n {vdd} 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0
+ 400.1n {vdd} 410n {vdd} 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n 0 440n 0
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n {vdd} 470n {vdd} 470.1n 0 480n 0
+ 480.1n {vdd} 490n {vdd} 490.1n 0 500n 0 500.1n 0 510n 0 510.1n {vdd} 520n {vdd}
+ 520.1n 0 530n 0 530.1n {vdd} 540n {vdd} 540.1n {vdd} 550n {vdd} 550.1n {vdd} 560n {vdd}
+ 560.1n 0 570n 0 570.1n {vdd} 580n {vdd} 580.1n {vdd} 590n {vdd} 590.1n {vdd} 600n {vdd}
+ 600.1n 0 610n 0 610.1n 0 620n 0 620.1n {vdd} 630n {vdd} 630.1n {vdd} 640n {vdd} 640.1n 0)
Bcode code 0 V = 32 * (v(t5) > {vdd / 2}) + 16 * (v(t4) > {vdd / 2}) + 8 * (v(t3) > {vdd / 2})
+ + 4 * (v(t2) > {vdd / 2}) + 2 * (v(t1) > {vdd / 2}) + (v(t0) > {vdd / 2})
Bdec dec 0 V = v(cal) > {vdd / 2} ? (v(code) < 32.4 ? {vdd} : 0) : v(bits)
* the latch: a switch closed 5.3 to 5.4 ns in each cycle onto a held node, then a buffer
* with about 20 ps edges (the comparator's output inverter)
Vsamp samp 0 PULSE(0 1 5.3n 10p 10p 80p 10n)
Ssamp dec hold samp 0 sw_samp
.model sw_samp sw vt=0.5 vh=0.1 ron=100 roff=1e12
Chold hold 0 100f
Bcmp cmpi 0 V = v(hold) > {vdd / 2} ? {vdd} : 0
Rcmp cmpi cmp 2k
Ccmp cmp 0 5f

.save i(Vddl) v(vddl) v(clk) v(en) v(valid) v(dout) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.tran 10p 650n 0 1n

.control
run
* waveforms for measure/logic_post.py, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata logic_wave.txt v(clk) v(en) v(valid) v(dout) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) i(Vddl) v(vddl)
.endc
.end
