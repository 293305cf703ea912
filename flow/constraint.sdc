# autir_cal, the calibration controller: its timing in the receiver macro (AUTIR
# architecture, Timing and Macro ports; the controller's lines in spice/autir_rx.spice).
# Times in ns, loads in pF (the kit's Liberty units). Read by the flow (flow/config.mk) and by
# the corner reports (flow/report_corners.tcl), one corner's Liberty at a time.

current_design autir_cal

# CLK: 100 MHz, one bit a cycle. The controller's clock port is clk_g, the output of the pin
# gate EN AND CLK (a kit sg13g2_and2_2 in autir_rx), which drives it; its delay counts in the
# outputs' budget below. (With the weaker sg13g2_and2_1 that the pin gate was first, the
# budget was out of reach: notes/flow-output-budget-clock-tree.md.)
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sg13g2_and2_2 -pin X [get_ports clk]
# The pin gate's other loads on clk_g: the comparator's clock inputs (about 6.3 um of gate,
# some 11 fF), the dump's NOR and first delay cell (4 fF, the kit's Liberty): 15 fF.
set_load 0.015 [get_ports clk]
# The bench's CLK is an ideal source with 50 ps edges and no jitter: no setup uncertainty
# (the output budget below is the architecture's whole share); 50 ps on hold as margin.
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Outputs trim[5:0], cal, valid, dout: valid 0.7 ns after the CLK rising edge at the slow
# corner. The trim DAC must carry a new code's current within 1.5 ns of CLK (architecture,
# Timing and trim_dac: a code set at a CLK edge acts on that cycle's window, GATE from 1.5 ns);
# the logic's share of that is 0.7 ns, the rest is the DAC's switches and bus (the d_cosim
# controller models the same 0.7 ns: bridge 50 ps, logic 0.6 ns, edge 50 ps). An external
# delay of period - 0.7 ns leaves the outputs 0.7 ns after the CLK edge at the pin gate's
# input: the pin gate (the driving cell above), the clock tree (propagated once it is built)
# and clock-to-output all count, as they do between the CLK pin and the trim DAC.
# Hold: the trim DAC and the comparator read the code only from GATE on, so nothing outside
# needs the old value after the edge; -min 0 only asks the outputs not to change before it.
set out_budget 0.7
set_output_delay -clock clk -max [expr {$period - $out_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# Loads: t5 drives the trim DAC's two 4 um bit-5 switches and its 0.5/1 um inverter (about
# 9.5 um of gate, some 14 fF) plus wire; the other outputs drive less (cal: about 6 um of
# gate in the trim DAC and the comparator; valid and dout: the macro's pins). 20 fF on all.
set_load 0.020 [all_outputs]

# cmp: the comparator's SR latch output (a 0.5/1 um inverter, as sg13g2_inv_1). The latch
# fires at the CLK falling edge (5 ns) and holds until the next fall; the logic samples cmp
# at the next rising edge, half a cycle later. It changes no earlier than the falling edge
# (-min 0) and is settled 1.5 ns after it at the slowest (the architecture's comparator row:
# resolves within 1.5 ns at slow_cold).
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# en: the EN pin, asynchronous to CLK. It clears every register asynchronously while low;
# its rise is taken up by the two-flop synchroniser, and the other registers stay in
# synchronous reset until the synchroniser's second stage releases them, two CLK edges
# later. So en's release must reach every register's reset pin within a cycle; half a
# period bounds it (the bound of an asynchronous input: a max delay with no hold check).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports en]
set_max_delay [expr {$period / 2}] -from [get_ports en]
# en is asynchronous: no hold relation with CLK exists for it
set_false_path -hold -from [get_ports en]
