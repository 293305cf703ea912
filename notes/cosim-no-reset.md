# The co-simulated controller stops after an ngspice reset

- What failed: design review R3's sweep as one deck with a `.control` loop of alterparam
  and reset (2026-12-20, a copy of benches/cosim_smoke.sp with the loop): the first run
  ended at code 37 with VALID; after `reset` every later run kept trim, CAL and VALID at
  0 (no VALID). Loading the deck a second time in the same ngspice process (remcirc,
  source) gave "mismatched XSPICE/co-simulator input counts: 3/0".
- Cause: ngspice's d_cosim with Icarus (ivlng) starts the Verilog simulation once per
  process; neither reset nor a second circuit restarts it.
- Fix: a deck that needs several calibrations with the controller in d_cosim runs them
  in one transient, with EN low between them (benches/review/r3_sawtooth.sp steps the
  offset in the EN-low gaps); one calibration per ngspice process otherwise.
