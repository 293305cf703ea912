# On its package the LNA oscillated near 2.9 GHz

- What failed: design review H5 (the whole receiver at typ with 1 nH and 0.2 ohm in series
  with each of VDD and VSS: sq_in swinging 1.75 V at 2.9 GHz, every '1' lost). The same case
  in a scratch AC run of the LNA and the squarer that loads it (the lna bench's circuit, the
  second cut's ladder, one VDD and one VSS wire, RFIN's wire, no decoupling but the core's
  2 pF; 2026-12-21): the stability factor mu of the two-port from RFIN's board side to sq_in
  fell to 0.074 / 0.040 / 0.259 / 0.126 at 2.82 / 2.70 / 2.70 / 2.96 GHz (typ / slow_cold /
  slow_hot / fast_hot) and S11 rose to -0.05 / -0.19 / -0.11 / -0.02 dB.
- Cause: the cascode's gate and the peaking inductor's supply end sit on VDD, and with 2 pF
  of decoupling VDD is the bond wires' inductance (2 nH of loop): an inductive cascode gate
  gives the cascode a negative resistance near 3 GHz. The drain current also returned
  through the VSS wire, in series with Ls (design review I1).
- Fix: the LNA on its own VDD pad (vdd_lna), its drain and cascode loop closed on the macro
  by CDL (20.3 pF) with a damping leg RDL + CDLD (4.4 ohm + 100 pF) in spice/lna.spice; the
  macro's other blocks on VDD with spice/supply.spice (20.3 pF and a 2.4 ohm + 299 pF leg);
  two VSS pads shared by both; the ladder searched again with RFIN's wire
  (notes/lna-package-ladder-retune.md). A scratch run with 20 to 30 pF next to the LNA on a
  shared supply already gave mu above 1 everywhere (1.05 at 20 GHz, typ): the LNA needs
  its local capacitance, not the damping, to be stable. The damping legs are for the
  supply's ripple (architecture, Supply and package): with CDL and CU alone the two loops
  ring together near 1.1 GHz at 105 ohm (the lna bench without both legs, scratch, typ).
  The LNA's own pad keeps the macro's switching currents off its load and cascode gate; the
  VSS wires stay shared.
- Result (lna bench, signoff sim, 2026-12-21): mu_min 1.055 / 1.047 / 1.062 / 1.070, each at
  20 GHz, the sweep's top, where sq_in is nearly a pure capacitance and mu tends to 1/|S22|;
  supply impedance peaks zsup 2.9 / 2.8 / 3.1 / 3.1 ohm, zlna 5.2 / 4.9 / 5.6 / 5.5 ohm.
  The review deck benches/review/lna_ring.sp (LNA, squarer and bias block on the package,
  signoff sim review_lna_ring, 2026-12-21), typ / slow_cold (the corner of the least mu):
  after EN's rise sq_in is within 1 mV of its final value in 40.1 / 50.3 ns (the bias's
  settling, no ring) and moves 0.0002 / 0.0001 uV peak to peak from 300 to 390 ns; a 5 mA
  step drawn between VDD and VSS (100 ps edges) rings 19.3 / 19.7 mV peak to peak at sq_in
  (its release 19.3 / 19.8 mV) and is within 0.1 mV in 4.1 / 4.4 ns; a 70 mV pulse at RFIN
  gives 1.22 / 1.34 V peak to peak at sq_in and is within 1 mV in 2.1 / 2.2 ns; 50 to
  100 ns after it sq_in moves 0.005 / 0.019 uV. No sustained oscillation.
- Left for the receiver: the step's ring at sq_in is the VSS wires' bounce (3 mV against
  board ground at typ) amplified by the LNA, whose input is referred to board ground; the
  rx bench on the package will show what the blocks' own switching leaves in the window.
- Planted fault lna_local_decoupling_out (CDL, RDL and CDLD left out): mu_min 0.606 / 0.590 /
  0.746 / 0.648 at 3.32 / 3.17 / 3.17 / 3.47 GHz (signoff sim lna on a patched copy,
  2026-12-21).
