# Magic's netlist of one device a finger: a slower receiver and more gate capacitance

- What failed: (1) simulation time. The wake bench at typ (signoff sim, -j 1, CPU time of
  the whole command, 2026-12-20) took 763.7 s on the schematic and 1022.7 s with lna_core
  extracted (+34 %), with the same number of time points (69843 and 69654). (2) The
  netlist's capacitance. At one operating point (4.36 mA, Vgs 0.55 V, Vds 0.6 V, typ,
  scratch ngspice AC at 4 GHz), 58 instances of one 5 um finger read Cgg 347 fF, one
  instance of 58 fingers (w 290 um, the same as, ad, ps, pd) 234 fF: each extra instance
  adds 1.97 fF of gate and 1.03 fF of gate-drain capacitance, the same with as and ad left
  to the model.
- Cause: (1) device evaluation. An 80 ns cut of the wake deck under ngspice's rusage: the
  matrix load (the device models) takes 88 % of the time; lna_core's extraction adds 80
  instances to the receiver and 244 equations (1122 to 1366), the load time goes from
  139.6 to 176.3 s and the whole from 157.7 to 199.3 s (+26 %), with the same iterations
  (38062, 37725) and time points. The parasitic capacitors cost nothing measurable: the
  merged netlist below keeps every one of them and runs as fast as the schematic. (2) The
  kit's lv MOS card sets the outer fringe capacitance cfrw = 2e-16 / ng: 0.2 fF per um of
  finger width on each side, once a device whatever its finger count (the inner gate edges
  face shared diffusion). Magic's netlist makes every finger a device of its own, so a
  58-finger device gets the outer fringe 58 times, as if each finger stood alone.
- Fix, built but not switched on (to be decided): layout/merge_fingers.py, run by
  `make extract`, writes build/extracted/CELL.merged.spice, each set of fingers that share
  their four nets one device of the summed width with ng fingers and the junction areas and
  perimeters summed net by net; every capacitor and every other device copied. It matches
  the schematic device for device (drawn dummies aside) and holds all of Magic's
  capacitance, as signoff asks of a project's `extracted = "path"`.
- Runs with it (2026-12-20): wake, typ, CPU time: both cells merged 705.4 s, both one
  device a finger 1019.0 s, lna_core merged alone 716.7 s; 80 ns cuts under rusage, run two
  at a time: both merged 160.2 s beside the schematic's 172.1 s, both one device a finger
  239.6 s beside lna_core merged's 173.1 s (the same deck ran 157.7 and 172.1 s: about 10 %
  of the spread is the machine). The wake figures agree within the runs' own spread
  (residual_fc -0.023 to -0.053, sigma_q_fc 0.049 to 0.054).
- What else changes with it: the LNA. The ladder in spice/lna.spice was searched on the
  one-device-a-finger core (notes/lna-extracted-gain-loss.md), that is, for 113 fF of gate
  capacitance on M1 that the kit's model gives a 58-finger device only once. lna and noise
  benches, both cells drawn, typ / slow_cold / slow_hot / fast_hot: one device a finger
  gain_min_db 22.49 / 23.04 / 21.31 / 21.38, s11_max_db -13.55 / -13.08 / -14.38 / -14.05,
  pulse_gain_db 24.95 / 25.83 / 23.30 / 23.50, nf_db 2.19 / 1.86 / 2.61 / 2.64; merged
  27.02 / 27.76 / 25.73 / 25.65, -8.06 / -7.93 / -8.49 / -8.54, 27.85 / 28.73 / 26.20 /
  26.43, 2.08 / 1.76 / 2.47 / 2.52. The merged core would want the ladder searched again
  (S11 misses the architecture's -10 dB at typ, the locked row's -7 dB holds). The kit's RF
  model (rfmode=1, nf_rf_db) adds a fixed gate resistance a device: merged, M1 gets it once
  (nf_rf_db 4.41 dB at typ) instead of once a finger (2.09 dB); neither is the drawn gate,
  which RG in spice/lna.spice carries. A mismatch run draws one mismatch a merged device
  instead of one a finger: the same spread, another draw. The squarer's row
  (signoff/squarer.toml): 47.3 / 46.9 / 24.7 / 34.1 fC merged against 39.3 / 39.3 / 19.9 /
  28.3 fC one device a finger.
- Switched on (2026-12-21): signoff/autir.toml, signoff/lna_core.toml and
  signoff/squarer.toml simulate build/extracted/CELL.merged.spice, which `make extracted`
  writes before the sign-off (notes/extracted-netlist-build-order.md); the ladder was
  searched again on it (notes/lna-merged-core-retune.md, with nf_rf_db there).
