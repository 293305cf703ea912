* autir_cal, the offset calibration controller (rtl/autir_cal.sv), as an ngspice d_cosim
* instance running Icarus Verilog: the lines the top level autir_rx includes.
*
* Nets (analog, 0 to vdd): in  clk_g (CLK after the EN AND CLK pin gate), en (EN pin,
* asynchronous), cmp (comparator's held decision); out t5 t4 t3 t2 t1 t0 (trim code,
* MSB first), cal, valid, dout.
* The compiled controller is $ROOT/build/rtl/autir_cal.vvp (make rtl; rtl/rtl.mk).
* signoff writes the project's root for $ROOT; ngspice lowercases the whole path and
* only warns (outputs stay low) when the file is missing, so the root must be
* lowercase and a bench must see VALID rise.
* d_cosim port order: the module's inputs as declared (clk en cmp), then its outputs
* (trim[5:0] MSB first, cal, valid, dout).
*
* Timing, CLK pin to controller output at 50 %, 0.7 ns (the logic's share of the
* 1.5 ns from CLK to settled trim current): input bridge 50 ps at vdd/2, logic 0.60 ns,
* output ramp 100 ps (50 % at 50 ps). EN and CMP pass the same input bridge.

* input bridges: one threshold at vdd/2, 50 ps to the digital event
.model autir_cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
* the controller: clock-to-output 0.6 ns after its input event
.model autir_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/autir_cal.vvp"] delay=600p
* output bridges: full swing, 100 ps edges like a small standard-cell driver; X reads mid-rail
.model autir_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

acal_in [clk_g en cmp] [cal_clk_d cal_en_d cal_cmp_d] autir_cal_in
acal [cal_clk_d cal_en_d cal_cmp_d]
+ [cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_cal_d cal_valid_d cal_dout_d] autir_cal_logic
acal_out [cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_cal_d cal_valid_d cal_dout_d]
+ [t5 t4 t3 t2 t1 t0 cal valid dout] autir_cal_out
