autir_cal d_cosim smoke bench: the controller in ngspice against an ideal comparator
* Checks the hook-up of spice/autir_cal_cosim.spice: ports, bridges, the path to the
* compiled controller (make rtl) and its output timing. Ideal CLK (100 MHz, 50 ps
* edges), EN gated with CLK as at the pins, and an ideal comparator latched at the
* CLK fall: level = Z - (code - 32) + 0.5 while CAL is high. With Z = 5.3 LSB the
* search ends at code 37 (residual +0.3 LSB). EN drops at 300 ns: VALID must follow.
* Figures: t_valid_ns (EN to VALID), clk_to_trim_ns (controller CLK input to trim
* output, both at vdd/2, first t4 edge), trim_code, cal_end (V), valid_low_ns (EN
* fall to VALID fall).
.param zlev=5.3

vclk clk_pin 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
ven en 0 pwl(0 0 27.3n 0 27.35n {vdd} 300n {vdd} 300.05n 0)
bclk clk_g 0 v = v(clk_pin)*v(en)/{vdd}

* ideal comparator: the level in LSB, sampled at the CLK fall and held
bcode code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/{vdd}
blev lev 0 v = {zlev} - (v(code) - 32) + 0.5*v(cal)/{vdd}
bclkn clk_n 0 v = {vdd} - v(clk_g)
.model smk_lev adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model smk_clk adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model smk_ff d_dff clk_delay=300p set_delay=10p reset_delay=10p
.model smk_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
alev [lev] [lev_d] smk_lev
aclkn [clk_n] [clkn_d] smk_clk
alatch lev_d clkn_d NULL NULL cmp_d cmpn_d smk_ff
acmp [cmp_d] [cmp] smk_out

.include $ROOT/spice/autir_cal_cosim.spice

.tran 20p 310n
.meas tran t_en when v(en)={0.5*vdd} rise=1
.meas tran t_valid when v(valid)={0.5*vdd} rise=1
.meas tran t_valid_ns param='(t_valid - t_en)*1e9'
.meas tran t_clk13 when v(clk_g)={0.5*vdd} rise=13
.meas tran t_t4 when v(t4)={0.5*vdd} rise=1
.meas tran clk_to_trim_ns param='(t_t4 - t_clk13)*1e9'
.meas tran trim_code find v(code) at=295n
.meas tran cal_end find v(cal) at=295n
.meas tran t_en_fall when v(en)={0.5*vdd} fall=1
.meas tran t_valid_fall when v(valid)={0.5*vdd} fall=1
.meas tran valid_low_ns param='(t_valid_fall - t_en_fall)*1e9'
.end
