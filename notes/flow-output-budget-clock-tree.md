# The controller's outputs missed their 0.7 ns after CLK in the flow

- What failed: the flow bench (OpenSTA on the routed, extracted controller with the kit's
  slow Liberty alone, 1.08 V, 125 C; 2026-12-21). The outputs trim[5:0], cal, valid and dout
  are due 0.7 ns after the CLK edge (flow/constraint.sdc: the logic's share of the 1.5 ns
  from CLK to settled trim current, counted from CLK at the pin gate's input).
  Attempts, each a whole flow run and its slow-corner setup slack:
  1. Stock ORFS (both corners, hold margin, tree at fanout 8, output buffers, the pin gate
     an sg13g2_and2_1, 50 ps setup uncertainty): -0.26 ns; trim[5] 0.91 ns after CLK:
     pin gate 0.07, a two-level buffer tree 0.37, clock-to-Q 0.31, inverter and output
     buffer 0.16.
  2. No port buffers, a denser core (60 %), no setup uncertainty: -0.13 ns. The tree was
     still 0.43 ns, and each trim register now drove its port and the search's own logic
     (up to 7 loads, 46 fF: 0.40 ns of clock-to-Q).
  3. The output registers moved after the tree onto a branch of their own, one buffer from
     the clock port (flow/post_cts.tcl): -0.05 ns. With the pin gate's other loads on clk_g
     then put in the SDC (the comparator's clock, the dump: 15 fF), -0.12 ns even with a
     buffer taking the search's loads off each output and the pins on one edge.
  A netlist of the branch's best forms (buffers or inverter pairs; OpenSTA, slow Liberty,
  wire estimates) gave 0.74 to 0.77 ns behind the and2_1 and 0.61 to 0.65 ns behind an
  sg13g2_and2_2: the and2_1 alone, driving some 40 fF, took 0.16 to 0.20 ns. The and2_2
  with the stock tree and no branch still gave -0.16 ns (a flow run with POST_CTS_TCL
  unset).
- Cause: at the kit's slow corner a buffer level costs about 0.2 ns and clock-to-Q 0.3 ns,
  so a balanced tree of 26 registers at the Liberty's fanout of 8 (two levels) leaves no
  room in 0.7 ns, and the weak pin gate took a quarter of it.
- Fix: the CLK pin gate in spice/autir_rx.spice is an sg13g2_and2_2; the output registers
  take the clock through two inverters from the port (flow/post_cts.tcl, which also buffers
  the search's loads off the output nets and upsizes the output registers); the outputs
  are unbuffered and the pins sit on one edge (flow/config.mk). Slow-corner setup slack
  +0.059 ns (cal 0.64 ns after CLK), hold +0.237 ns; fast corner +0.430 and +0.071 ns
  (flow bench, 2026-12-21; +0.045 ns with inv_8 as the branch's second inverters). The
  and2_2 draws a little more leakage in pd; rx at typ with it (signoff sim, 2026-12-21)
  gave the CI run's figures within their last digit (errors 0 and 0, q10_fc 49.12,
  margins 78.0 and 31.4 sigma_n, t_valid_ns 253.82).
- Then on transistors (the logic_power bench: the netlist without wiring, CLK through the
  and2_2 with 15 fF beside it, 20 fF on each output; 2026-12-21) CAL fell 0.709 ns after CLK
  at slow_hot and 0.718 ns at slow_cold, the other outputs 0.672 and 0.676 ns at most. CAL
  and trim[5] reset to 1: Yosys maps them as an sg13g2_dfrbpq (reset to 0, Q only) keeping
  the inverted value, with an inverter to the pin, so CAL's fall came from the flop's slave
  node through three inverters (the flop's two and the pin's).
- Attempt 4 (flow/post_cts.tcl): those two registers become the kit's sg13g2_dfrbp_2, whose
  Q_N (the slave node through one inverter) drives the pin; Q keeps the register's other
  loads and the inverter goes. The cell is on the platform's don't-use list, which the
  flow's synthesis and repair follow: the script places it by name and keeps it from
  resizing; the router left 0 DRC violations with it. A scratch deck of the branch, the
  register and 20 fF at slow_cold put the Q_N path 22 ps ahead of the old one (pin falling:
  674 against 696 ps). Flow bench (2026-12-21): slow setup slack +0.093 ns (dout 0.607 ns,
  cal 0.60 ns after CLK), hold +0.231 ns; fast +0.445 and +0.069 ns; 0 DRC; 276 cells.
  logic_power on its netlist (signoff sim, 2026-12-21): the latest output 0.689 ns after
  CLK at slow_cold and 0.680 ns at slow_hot (still CAL; the others 0.676 and 0.672 ns at
  most), 0.429 ns at typ and 0.303 ns at fast_hot; logic_power_mw 0.105 mW at typ, as
  before to the third digit; pd at fast_hot 6.22 uA, as before. Within the 0.7 ns: logic-output-delay-slow left the pending
  list.
- A derate on the slow corner in flow/constraint.sdc, so that the flow closes against what
  the transistors do, was weighed and not made. The same netlist without its wiring in
  OpenSTA at the slow Liberty (1.08 V, 125 C) gives cal 0.520 ns after CLK, against 0.689
  ns on transistors at slow_cold and 0.680 at slow_hot: the ss models are some 30 % slower
  than the slow Liberty on this path, not 10 % (the 10 % compared the routed STA with the
  unwired transistors). A late derate of 1.3 on the routed STA (0.607 ns) would leave about
  -0.1 ns of slow setup slack. So the routed wiring, which OpenSTA puts at 0.08 ns of the
  0.607 ns, is not in the 11 ps left on transistors. The routed layout on transistors
  (signoff/autir_cal.toml's bench logic_layout: Magic's extraction, its coupling grounded;
  signoff sim at slow_cold, 2026-12-21 at 916a306, 57 min on a loaded machine) puts the
  latest output 0.775 ns after CLK: 75 ps beyond the 0.7 ns, listed in signoff/pending as
  logic-output-delay-wiring. Where the rest could come from: the CLK pin gate alone takes
  about 0.2 ns at slow_cold (scratch deck), the branch's two inverters and the flop's
  clock-to-Q the rest.
  The row logic_setup_slow stays the kit's slow Liberty as it is; a derate taken from one
  path's ratio would stand in for the transistors without running them, and the gap it
  would show (about 0.1 ns) is the one that pending row names.
- The flow's planted fault (tests/faults/flow_outputs_on_tree.patch, signoff/autir.toml's
  [[fault]] flow_outputs_on_tree) is this failure made again: flow/post_cts.tcl builds the
  branch but leaves the output registers' clock pins on the tree. On a scratch copy with the
  patch, bash flow/run_flow.sh (2026-12-21): clock latency 0.49 to 0.50 ns at the output
  registers, the outputs 0.84 to 0.86 ns after CLK, setup_slack_slow_ns = -0.156 (the row
  logic_setup_slow fails); 0 DRC, the gate-level run still 0 DOUT errors.
