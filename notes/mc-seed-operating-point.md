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
- Fix: not made in this session; listed in signoff/pending (autir:spec:mismatch_errors_weak).
  What it needs: an operating point that does not hang on leakage, such as an initial state
  for the power-down nodes or the op taken with EN high, then the ten seeds at slow_hot and the
  thirty at typ rerun.
