AUTIR logic_layout: the controller's routed layout, extracted, through a calibration and rx's data
* The calibration controller as the OpenROAD flow lays it out (6_final.gds, cell autir_cal of
* signoff/autir_cal.toml): signoff supplies the cell as Magic extracts it from the GDS, its
* transistors with the wiring's capacitance. The same activity as the logic_power bench
* (benches/logic_stimulus.inc: CLK 100 MHz through the CLK pin gate, EN at 7 ns, the comparator
* model, 20 fF on each output) and the same figures, through the same post
* (measure/logic_post.py; benches/logic_power.sp says what each one is): logic_power_mw over
* the data part, logic_power_cal_mw, t_valid_ns, trim_code, t_clk_out_ns, dout_errors. Set
* beside logic_power (the same netlist without its wiring), they give what the routing adds.
* The cell's ports are the layout's pins: clk en cmp trim[5] .. trim[0] cal valid dout VDD VSS.

Xcal clk_g en cmp t5 t4 t3 t2 t1 t0 cal valid dout vddl 0 autir_cal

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
