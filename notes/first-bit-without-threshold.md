# The first DOUT under VALID decided without the threshold

- What failed: design review H1 (held-out runs of the second cut at typical). The controller
  dropped CAL at the 25th CLK edge after EN and raised VALID at the 26th with the decision
  of window E25. That window takes its threshold charge in the dump of cycle E24, while CAL
  was still high (the comparator's plate then switches to VSS), and the half-LSB cell is
  already off, so it decides at the bare calibrated zero-level: an empty window read '1' in
  one held-out run (vip - vin 0.01 mV at the latch) and '0' in another. No bench sampled
  DOUT before cycle 28, so none saw it.
- Cause: the schedule counted CAL's fall as the threshold's start; the threshold acts one
  window later, as the plate is charged in the dump before its window.
- Fix: `rtl/autir_cal.sv` holds VALID one cycle more (state S_LAST two cycles, counted in
  the search counter, no new register): VALID rises at the 27th CLK edge with the decision
  of window E26, the first with the threshold on and the half-LSB cell off; window E25's
  decision is dropped and DOUT stays low until VALID. EN to VALID is 260 ns plus the CLK
  phase at EN plus clock-to-output, at most 270.7 ns in the controller's bench
  (en_to_valid). The bench `logic` checks at every edge under VALID that DOUT's window had
  the threshold (case schedule), and a window without it that decides '1' (case
  first_bit): the old controller failed that case in all 16 runs and the schedule checks
  in every run; the new one passes (signoff sim logic, 2026-12-21). rx counts the decision
  at VALID's rise as a '0' bit in errors_10mv (measure/rx_post.py, tests/test_rx_post.py).
  rx at typ (signoff sim rx --corner typ, 2026-12-21): VALID at 263.82 ns after EN,
  window 26 at -10.93 fC at the latch (the later empty windows -10.8 to -11.6 fC), window
  25 at -0.05 fC; the VALID-rise decision read '0', 0 errors at 10 and 70 mV.
- Also seen: a first count of every window from VALID's rise to the data read cycle 29 as
  '1': rx puts its 50 fC reference charge for C_int into that window's hold. The count
  keeps the VALID-rise decision and the data; the windows between are not bits.
- Also seen: Icarus Verilog 13's `$isunknown` returns 1 on a concatenation of known values,
  so the bench tests for unknown outputs with `(^{...}) === 1'bx`.
