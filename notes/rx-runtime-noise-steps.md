# The rx bench did not finish in 30 minutes

- What failed: signoff sim rx at typical (2026-12-20, folded integrator, extracted LNA
  core): stopped at its 30-minute limit. A 30 ns piece of the same deck took 5508 time
  points (one every 5.4 ps), 61 s.
- Cause: the seeded noise sources. trrandom at RFIN changed value every 25 ps, each change
  a breakpoint at which ngspice restarts with a small step; the currents at iop/ion changed
  every 100 ps. Without the RF source the piece took 1636 points (19 s).
- Fix: the RF noise is written into the generated source's PWL, only around the pulses
  (+-0.75 ns of each '1', samples every 12.5 ps, seeded), where its product with the pulse
  is what moves a window's charge; its square alone is about 3e-4 of a 10 mV pulse's energy.
  The currents at iop/ion change every 250 ps, sized for the same variance of a window's
  charge. A 100 ns piece then took 3707 points, 65 s.
