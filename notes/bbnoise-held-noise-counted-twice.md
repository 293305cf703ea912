# The first noise figure counted the auto-zero's held noise twice

- What failed: bbnoise (2026-12-20, folded integrator): sigma_n 0.48 to 0.52 fC, of which
  the held gate of the auto-zeroed sink gave 0.27 to 0.30 fC: its gate noise, integrated
  above 10 MHz (250 to 300 uV), times its gm over the window; a 3 pF hold barely lowered it.
- Cause: while the auto-zero is closed the held gate follows the noise current of every
  device on xp (squarer, sources, cascode, sinks) below the loop's bandwidth, about 15 MHz;
  what it holds at the gate's rise is therefore the slow part of the same currents that the
  window then integrates, and cancels it rather than adding to it. The window's white noise
  already counts those currents in full.
- Fix: the held part is the hold capacitor's own kT/C (its switch's noise, sampled), times
  MA's gm over the window: 0.07 fC at 1 pF. The window's white noise is still counted
  without the cancellation, so the sum (0.39 to 0.44 fC) is an upper bound. The hold went
  back to 1 pF.
