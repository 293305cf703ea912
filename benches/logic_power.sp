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
* The sources, the CLK pin gate, the loads and the comparator model are in
* benches/logic_stimulus.inc, shared with benches/logic_layout.sp (the routed layout, extracted).
.include $ROOT/spice/autir_cal_cells.spice

Xcal clk_g en cmp t5 t4 t3 t2 t1 t0 cal valid dout vddl 0 autir_cal_cells

.include $ROOT/benches/logic_stimulus.inc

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
