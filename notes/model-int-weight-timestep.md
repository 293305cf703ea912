# The model's integrator run stopped with 'timestep too small' at slow_hot

- What failed: the model bench at slow_hot (2026-12-21): the transient of its int_weight
  run (benches/model/int_weight.sp, 350 ns of squarer, integrator, trim DAC and comparator
  with the top level's kit cells, time step up to 20 ps) stopped at 160 ns, "Timestep too
  small ... trouble with node xint.g3" (the integrator's gate delay chain, at a CLK edge),
  and the bench exited non-zero, as it must. typ, slow_cold and fast_hot ran.
- Cause: a convergence failure of the SG13G2 MOS model at a sharp edge, which the kit notes
  name; the sign-off's options set method=gear, not the reltol=1e-4 that the notes add.
- Tried: reltol=1e-4 in the deck. slow_hot then ran (324 s of CPU), but at slow_cold the
  transient's own operating point failed ("Transient op failed, timestep too small",
  source stepping failed, trouble at nb_sq, the squarer's bias node fed by an ideal 50 uA),
  with and without nodesets near the bias nodes' values; the deck's plain op before it
  converged by source stepping with the default tolerance.
- Fix: the default tolerance, and the transient's time step held to 10 ps (slow_hot then
  ran through: 426 s of CPU against 285 s for typ at 20 ps).
- Also met on the way: the bench's check of ngspice's log first counted the operating
  point's "singular matrix" warnings of gmin stepping as failures (slow_cold), though
  source stepping then converged; it now fails on errors, a too small time step and
  aborted analyses, and on any figure or table line it can't read.
