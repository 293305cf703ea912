# A trim code change shows only about 60 % of its step in its first window

- What failed: review run review_r7_frozen at typical (2026-12-20): code 32 to 33 at
  2000.7 ns; the window of that cycle moved by 0.092 fC, the settled step is 0.157 fC
  (59 %). A block run of squarer, integrator, trim_dac and comparator with ideal bias
  (scratch, build/) showed the same: 32 to 48 gave 12.4 mV at the latch in the first
  window and 19.5 mV in the next (vip - vin at the window's end).
- Cause: the trim DAC steers its cells to the other side while GATE is low, and the
  integrator's loads auto-zero to that steering through 2 pF hold capacitors in several
  ns. A code set 0.7 ns after the CLK rise leaves 0.8 ns of auto-zero before the window,
  so the loads still carry most of the old code's steering and the window sees about
  half the step plus what was absorbed. Each search trial is read in the first window
  after its code change, so the search sees about 0.6 of every trial step.
- Fix: the DAC's auto-zero-phase steering no longer depends on the code: each bit has two
  half cells, A on iop and B on ion while GATE is low, and both on the bit's side while it
  is high (spice/trim_dac.spice). The zero-level deck at typical (blocks as in autir_rx, no
  noise, code 32 to 40 at 0.7 ns after a CLK rise, scratch, 2026-12-20) now shows 103% of
  the settled step (-5.32 of -5.16 fC) in the first window, and one LSB is 0.645 fC.
- Rerun after the trim DAC's owner moved to half cells with a code-independent
  auto-zero-phase steering (review_r7_frozen at typical, later the same day): the code
  step 32 to 33 moved the first window by 0.682 fC against 0.669 fC settled (102 %).
  Closed at typical; the other corners not run.
