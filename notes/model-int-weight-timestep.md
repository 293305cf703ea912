# The model's integrator run stopped with 'timestep too small' at slow_hot

- What failed: the model bench at slow_hot (2026-12-21): the transient of its int_weight
  run (benches/model/int_weight.sp, 350 ns of squarer, integrator, trim DAC and comparator
  with the top level's kit cells) stopped at 160 ns, "Timestep too small ... trouble with
  node xint.g3" (the integrator's gate delay chain, at a CLK edge), and the bench exited
  non-zero, as it must. typ, slow_cold and fast_hot ran.
- Cause: a convergence failure of the SG13G2 MOS model at a sharp edge, which the kit
  notes name (method=gear helps, with reltol=1e-4); the sign-off's options set gear only.
- Fix: the deck sets reltol=1e-4 for itself. The same deck at slow_hot then ran through
  (324 s of CPU, against 426 s with the time step capped at 10 ps, the other cure tried).
  At slow_cold the tighter tolerance then failed the transient's own operating point
  ("Transient op failed, timestep too small", trouble at nb_sq, the squarer's bias node
  fed by an ideal 50 uA; the deck's plain op before it had converged by source stepping):
  nodesets near the bias nodes' values over the corners (nb_sq 0.8 V, nb_int 0.5 V,
  nb_dac 0.35 V, nb_cmp 0.4 V) give it its start.
- Also met on the way: the bench's check of ngspice's log first counted the operating
  point's "singular matrix" warnings of gmin stepping as failures (slow_cold), though
  source stepping then converged; it now fails on errors, a too small time step and
  aborted analyses, and on any figure or table line it can't read.
