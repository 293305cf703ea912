# The rx bench took over 25 CPU minutes

- What failed: the first rx run at typical was stopped after 26 CPU minutes, unfinished
  (2026-12-20). A 20 ns piece took 11,600 time points (one every 1.7 ps) with
  reltol = 1e-4; the time points were spread evenly, whatever the circuit was doing.
- Cause: reltol = 1e-4 in the [spice] options (from a kit note about 'timestep too small'),
  and XSPICE's d_cosim, for which ngspice lowers trtol to 1. With the default reltol the
  same piece took 4,600 points; without the A devices 7,500 at 1e-4.
- Fix: [spice] options = "method=gear" (default reltol). The rx bench's CPU time is measured
  in doc/review.md (design review R8).
