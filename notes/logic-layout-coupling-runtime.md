# The controller's routed layout as a cell: no row, then a 35-minute operating point

- What failed: the first `signoff run signoff/autir_cal.toml -j 2` (2026-12-21, the flow's
  6_final.gds of `make flow` that morning, against the same run's netlist as kit cells)
  passed DRC (the kit's KLayout deck, no violation), LVS (2294 devices and 14 ports match;
  netgen: 2308 devices, 1161 nets each side) and the extraction (2053 fF of wiring), and
  stopped at spec: "the configuration has no [[spec]] row". With the row added (the
  logic_power bench's stimulus and post on the extracted layout: benches/logic_layout.sp),
  the next run at typ spent 35 min on the operating point alone (dynamic gmin stepping 4
  min, true gmin stepping 25 min, both failing, then source stepping) and was stopped by
  the bench's 60 minutes with the transient unfinished (SIGNOFF FAIL, spec: "ngspice had
  not finished after 60 minutes"); the same bench on the netlist without wiring
  (logic_power, signoff sim, typ) finds its operating point in 2 min by the same steps and
  ends in 17 min.
- Cause: Magic's extraction holds 12,165 capacitors between two signal nets beside 2,371
  to a supply (and 318 floating pieces of the fill cells, which signoff ties down through
  1e15 ohm). Each coupling capacitor joins two nets in the matrix, which the sparse solver
  then factors at a far greater cost at every iteration of the operating point and every
  time step. The same netlist with every coupling capacitor moved to ground found its
  operating point in 2.5 min (ngspice on signoff's deck, typ, operating point alone).
- Fix: the bench simulates the project's own extraction (the cell's `extracted` entry):
  Magic's netlist from `signoff extract` with each coupling capacitor C between nets a and
  b written as C from a and C from b to VSS (flow/ground_coupling.py, `make
  logic-layout`): each net keeps its whole capacitance, and the switching power counts
  every capacitor's charge; what it leaves out is the Miller effect of two nets switching
  together or apart, which moves the delays more than the power. The schematic, the LVS
  and the DRC are unchanged. On it the bench ends in 20 to 24 min at typ (signoff sim, and
  `make logic-layout` at 17492e4, SIGNOFF PASS, 2026-12-21: 0.121 mW over rx's data part
  against 0.105 mW without wiring, 0 DOUT errors). No run on
  Magic's own netlist ended, so the grounding's effect on the power is not measured. Runs
  and figures: README, "The controller's routed layout".
