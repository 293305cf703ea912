# The mismatch bench found no operating point for one seed at slow_hot

- What failed: the CI run of 2026-12-21 at 8471d30, bench mc at slow_hot, seed 10: ngspice's
  dynamic and true gmin stepping, source stepping and the transient operating point all
  failed ("Transient op failed, timestep too small"), so the row mismatch_errors_weak got no
  value and `signoff run` ended SIGNOFF FAIL. Seeds 1 to 9 ran and decided every window
  right. The same deck rerun alone in a scratch folder failed the same way, and again with
  `srcsteps=100` on its .option line.
- Cause (not taken apart): the deck's operating point is at t = 0 with EN low, where many
  nodes of the power-down state sit on leakage alone; every mc seed at slow_hot already needed
  source stepping (CI run of 6b017ec: all ten seeds). The bias block's start-up devices and the
  stronger CLK pin gate, added since, change the mismatch drawn for the devices after them, so
  seed 10 is a new draw, and source stepping no longer reaches it.
- Fix: benches/mc.sp sets `.option rshunt=1e12`, a 1 Tohm shunt from every node to ground
  (1 pA per volt, some 1e-20 C over a window against the fC charges decided on). Seed 10's
  deck from the CI run with that option alone converged and ran through (scratch folder,
  2026-12-21). signoff sim mc at 73990c5 (2026-12-21): slow_hot, 10 seeds: 0 wrong decisions
  in every seed, codes 27 to 36, margins 30.6 to 42.7 (one) and 22.0 to 24.4 (zero) sigma;
  typ, 30 seeds: 0 wrong decisions in every seed. The whole CI was not rerun after it.
- Later: on the package, with the receiver's later blocks, the shunt itself was in the way:
  seeds at typ stopped mid-run with it (Sparse 1.3, node vss), and without it every seed
  found its operating point by dynamic gmin stepping (30 at typ, 10 at slow_hot, signoff sim
  mc, 2026-12-21). The deck dropped it and runs with KLU
  (notes/mc-vss-newton-tolerance.md).
