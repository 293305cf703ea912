# Controller stuck unknown in the ngspice co-simulation

- What failed: the first d_cosim run of autir_cal (Icarus through ivlng): trim, CAL
  and VALID never moved from the bridges' initial 0, though the bench `logic` passed.
- Cause: ivlng sets the module's inputs to 0 at the start of simulation, before the
  always blocks wait on them, so the logic never saw EN fall and its flops stayed
  unknown; the synchroniser's unknown output then read as "run" with an unknown state.
- Fix: every flop is cleared asynchronously by EN and held in synchronous reset until
  the synchroniser's second flop is high, written as `else if (run) ... else reset`,
  so an unknown synchroniser reads as reset; the first CLK edge after EN clears the
  state. Same cycle count (VALID at the 26th CLK edge after EN).
- Also seen: ngspice lowercases the d_cosim file path and only warns when it can't
  open it (outputs then stay at 0), so a bench must see VALID rise; signoff itself
  reports a missing file named as $ROOT/... in sim_args.
