# rx stopped on the package at the RF source's coinciding points

- What failed: the CI run of 2026-12-21 at 7f730fb (the macro on its package) lost rx at
  typ and at slow_hot: "Timestep too small ... trouble with node vth#branch" at 552.0 ns and
  402.3 ns, each within a pulse's noise span (the pulses sit 2.21 ns after each CLK rise).
  rx at fast_hot had stopped the same way at 622.6 ns in a signoff sim run.
- Tried (scratch copies of the CI run's decks): the VTH source referred to VSS through
  1 kOhm (already in that run), a 1 pF capacitor on VTH inside the comparator (slow_hot
  still stopped, at 362.1 ns), itl4=100 and reltol=1e-4 (both still stopped, at 402.3 /
  552.0 ns and 382.4 / 462.3 ns). The partial waveforms showed nothing diverging: the
  supply, sq_in and the integrator were at their usual levels up to the stop.
- Cause: the generated RF source printed its times with six significant digits, so points
  of the pulse's 4 ps grid and the noise's 12.5 ps grid less than 1 ps apart coincided and
  the source stepped there (design review H13: 99 warnings in rx at typ). On an ideal
  supply the steps passed; with RFIN's bond wire in series they stopped the solver, which
  named whichever node it failed on.
- Fix: measure/stimulus.py prints times with ten significant digits; every generated
  source's times strictly increase (tests/test_stimulus.py checks each .inc file and a card
  with points 0.25 ps apart near 700 ns). The same two decks with only the RF source
  regenerated ran through at typ and slow_hot (scratch, 2026-12-21).
