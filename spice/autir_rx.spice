* autir_rx: the AUTIR receiver macro (top level, not a listed leaf; the benches include it).
* RFIN -> lna (ladder + lna_core) -> sq_in -> squarer -> iop/ion -> integrator -> vip/vin
* -> comparator -> cmp -> autir_cal (SystemVerilog through d_cosim) -> DOUT, VALID;
* trim_dac trims the zero-level into iop/ion; bias serves every block from IREF.
* EN gates CLK and GATE at the pins with kit AND cells, before any buffer, so nothing
* toggles in power-down. The dump is made from the gated clock: it rises three kit delay
* cells (about 1.0 ns at typical) after the CLK falling edge, when the comparator has
* latched, and falls with the next CLK rising edge, well before GATE (1.5 ns or later).
* (the benches include spice/lna.spice before this file)
* Supply pads (architecture, Supply and package): vdd and vss feed every block but the LNA
* and join, on the macro, the second ground pad vss2 and the macro's decoupling (spice/supply.spice:
* its capacitance and damping leg); vdd_lna is the LNA's own supply pad, decoupled beside
* the core (spice/lna.spice), so that the LNA's drain and cascode loop closes on the macro and
* the logic's and integrator's switching stays off its load and cascode gate.
* The controller as kit cells (generated from the flow's netlist), for the variant cells=1:
.include $ROOT/spice/autir_cal_cells.spice
.subckt autir_rx vdd vdd_lna vss vss2 rfin iref en clk gate vth dout valid n_white=0 n_samp=0 i_os=0 cells=0
* n_white, n_samp: bench noise only (design review R1). ngspice transients carry no device
* noise, so the receiving benches inject seeded gaussian currents at iop and ion, sized by
* the bbnoise bench: n_white (A, one value per 250 ps: the window's white noise) and
* n_samp (A, one value per 10 ns, changing mid-cycle: the loads' sampled gate noise).
* i_os: bench offset only (design review R3): a current of i_os (A) drawn from iop while
* the gated GATE is high, i.e. a zero-level offset of -i_os x 1 ns, for sweeping the
* calibration's rounding. All three default to 0, where no source is placed.

* --- pin gates (kit cells, first thing on each pin) -------------------------------------
* CLK's gate is the stronger and2_2: clk_g drives the comparator's clock, the dump and the
* controller's clock tree, and the controller's outputs must be valid 0.7 ns after CLK at the
* kit's slow corner, which the and2_1 left out of reach (flow bench; notes/flow-output-
* budget-clock-tree.md)
Xclkg clk_g en clk vdd vss sg13g2_and2_2
Xgateg gate_g en gate vdd vss sg13g2_and2_1

* --- dump: NOR of the gated clock and the clock delayed by three delay cells -----------
Xdly1 clk_d1 clk_g vdd vss sg13g2_dlygate4sd3_1
Xdly2 clk_d2 clk_d1 vdd vss sg13g2_dlygate4sd3_1
Xdly3 clk_d3 clk_d2 vdd vss sg13g2_dlygate4sd3_1
Xdump dump clk_g clk_d3 vdd vss sg13g2_nor2_1

* --- analog chain -------------------------------------------------------------------
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vdd vss bias
Xlna rfin sq_in nb_lna vdd_lna vss lna
Xsup vdd vss vss2 supply
Xsq sq_in iop ion nb_sq vdd vss squarer
Xint iop ion vip vin gate_g dump nb_int vdd vss integrator
Xdac t0 t1 t2 t3 t4 t5 cal gate_g iop ion nb_dac vdd vss trim_dac
Xcmp vip vin vth cal clk_g dump cmp nb_cmp vdd vss comparator

* --- bench noise (R1) ----------------------------------------------------------------
.if (n_white > 0)
Inwp vss iop trrandom(2 250p 0 {n_white} 0)
Inwn vss ion trrandom(2 250p 0 {n_white} 0)
.endif
.if (n_samp > 0)
Insp vss iop trrandom(2 10n 5n {n_samp} 0)
Insn vss ion trrandom(2 10n 5n {n_samp} 0)
.endif

.if (i_os != 0)
Bos iop vss I = {i_os} * v(gate_g, vss) / {vdd}
.endif

* --- calibration controller: clk_g en cmp in; t5..t0 cal valid dout out ------------------
* cells=0: the RTL through d_cosim (it draws nothing from vdd). cells=1: the flow's netlist
* as kit cells (spice/autir_cal_cells.spice, which the deck includes): its leakage and
* switching current are in vdd's.
.if (cells == 1)
Xcal clk_g en cmp t5 t4 t3 t2 t1 t0 cal valid dout vdd vss autir_cal_cells
.else
.include $ROOT/spice/autir_cal_cosim.spice
.endif
.ends autir_rx
