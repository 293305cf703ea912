# The synthesised controller inside rx: no operating point, and several times rx's run time

- What failed: rx with autir_rx's variant cells=1 (the flow's netlist of 278 kit cells,
  2,294 transistors, in place of the d_cosim controller), a 40 ns cut of the rx deck at typ
  (signoff sim, 2026-12-21): ngspice spent 5 min on the operating point and stopped ("Transient
  op failed, timestep too small"); the same cut with d_cosim ran in 40 s. The pd bench, where
  the same cells sit with EN low, ran in 6.5 min against 46 s with d_cosim.
- Cause: the cells multiply the deck's MOS devices by about seven (the receiver has some
  350), and rx steps at 10 to 50 ps for its 690 ns; the operating point with EN low and the
  noise sources did not converge.
- Fix (a choice, not a repair): rx, wake and mc keep the d_cosim controller. The logic's
  dynamic power is measured on transistors apart, in the logic_power bench: the same netlist
  alone from its own supply through a calibration and rx's 32 data bits, with the CLK pin
  gate and 20 fF on each output; it takes 22 min at typ and 17 to 35 min at the other
  corners (signoff sim logic_power, 2026-12-21, on a loaded machine), so only typ is in a
  row. measure/rx_post.py adds its logic_power_mw of each corner to rx's power_mw, naming
  the runs: 0.105 mW at typ, 0.082 at slow_cold, 0.081 at slow_hot, 0.141 at fast_hot,
  against the architecture's 0.3 mW (the same to the third digit on the netlist whose cal
  and trim[5] registers drive their pins from Q_N, rerun the same day). The flow bench prints OpenSTA's figure for the same
  activity beside it (logic_power_lib_typ_mw, from a gate-level run of the same netlist):
  0.207 mW at the typical Liberty, the registers' internal power being most of it.
