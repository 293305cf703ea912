# With the package the lna and noise benches lost their operating point at times

- What failed: with the bond wires and the supply network in the lna and noise benches,
  ngspice's operating point failed ("Transient op failed, timestep too small" after gmin and
  source stepping, a singular matrix at an rsil's inner node) for some ladder values during
  the ladder's search (two of the first 17 evaluations, slow_cold), and in the noise bench
  at slow_cold on the RF MOS model, after `reset` (signoff sim, 2026-12-21).
- Cause (not taken apart): the ideal bias servo (a current of 5 times the LNA's shortfall)
  makes a stiff loop, and the damping legs' middle nodes reach DC only through an rsil that
  carries no current; which Newton path fails changes with any value. Every bench run
  already needed dynamic gmin stepping before the package.
- Attempts: (1) .nodeset of the servo's low-pass node at its target: fixed the search's case
  but failed the noise bench at slow_cold (4 of 4 ladder variations); (2) with the legs'
  middle nodes also set at VDD: no failure, but a nodeset on an inner node is a syntax error
  once that node is gone, so the planted fault that removes the LNA's leg crashed the bench
  (a crash is no catch); (3) `.options noopiter`, gmin stepping from the start and no
  nodeset: no failure in 176 runs (lna and noise decks at the four corners, on the two
  ladders that had failed and on 20 random variations of the final ladder up to a factor of
  1.28 on each value) nor in 80 runs of the final ladder with up to 6 % on Ll, Lg and L2
  (scratch, 2026-12-21), and the patched copy runs through. Taken in both benches.
- What it costs: nothing in the figures. The operating point's solution differs within
  ngspice's tolerance: at fast_hot the servo's current moved from 86.47 to 86.66 uA and
  gain_min_db from 22.605 to 22.599 dB.
