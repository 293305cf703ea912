* logic_stimulus.inc: the controller's activity of the rx bench, for the decks that run the
* controller on transistors from a supply of its own: benches/logic_power.sp (the flow's
* netlist, spice/autir_cal_cells.spice) and benches/logic_layout.sp (its routed layout,
* extracted). The deck instantiates the controller on these nodes: clk_g en cmp t5 .. t0
* cal valid dout, supply vddl and 0. benches/logic_power.sp says what each part is.

Vddl vddl 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Ven en 0 PWL(0 0 7n 0 7.05n {vdd})

* the CLK pin gate, as in autir_rx, and its other loads on clk_g
Xclkg clk_g en clk vddl 0 sg13g2_and2_2
Cclkg clk_g 0 15f

* each output's load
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
