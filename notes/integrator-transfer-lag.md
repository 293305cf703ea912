# Charge arriving late in the gate did not reach the integration capacitor

- What failed: int_weight at typical (2026-12-20, first folded integrator, 250 fF C_int): a
  10 fC test charge injected 0.9 of the way into the integration switch's window kept 0.27
  of itself on C_int, against 0.55 to 0.58 at 0.1 to 0.7; flatness 0.47.
- Cause: the charge passes two time constants before it sits on C_int: iop/ion's 0.3 pF
  drained by the cascode's gm (about 75 ps), then the switch into C_int (about 50 ps). A
  window that closes with the gate cuts off what the squarer delivered in its last 0.1 ns.
- Fix: the integration switch phi = OR(gate delayed 4 stages, gate delayed 8 stages)
  closes about 0.1 ns after the gate rises and opens about 0.2 ns after it falls (0.3 ns at
  the slow corners), so the charge of the gate's last part still arrives; the auto-zero
  opens with the gate itself. int_weight then gave 0.58 to 0.63 over the five points at
  typical (flatness 0.93), and the test points are placed in the gate as the switch sees it
  (from its closing, 1 ns long).
