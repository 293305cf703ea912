# nb_sq takes 65 to 77 ns to settle after EN

- What failed: the bias block bench (bias_block, 2026-12-20), with the bias block before
  and after the LNA's replica loop alike: nb_sq, the squarer's bias port, is within 1 % of
  its final value 65 ns after EN at typ, 77 ns at slow_cold, 75 ns at slow_hot and 49 ns
  at fast_hot, against the architecture's 60 ns for the bias. The pMOS gate line p0 that
  sets nb_sq's current is within 1 % in 6 ns (scratch transient), and nb_lna in 19 to
  23 ns.
- Cause (from the waveforms, not taken apart further): the 50 uA mirror output is a current
  source into the squarer's port network (rhigh resistors to the gate-holding capacitors
  of the upper and lower pairs); the node keeps moving while those capacitors charge.
- Not fixed here: the squarer is not this block's, and the mirror into nb_sq is kept as
  it was. The calibration's own check of this time is review_r7_frozen (the zero-level with
  the code frozen, from EN on), which the design review table shows closed at typical.
