# The model's weight grid began after the weight had risen at the slow corners

- What failed: the model's int_weight run sampled the integrator's weight from 0.5 ns
  before the integration switch closes (phi) to 1.2 ns after. At slow_cold (2026-12-21)
  the first point, 1.62 ns after the CLK rise, already kept 0.38 of a test charge, so the
  model's weight jumped from 0 to 0.38 there.
- Cause: phi closes about 0.1 ns later at the slow corners, and charge that comes after
  GATE rises (the auto-zero opening) but before phi closes is held at xp/xn and reaches
  C_int when phi closes; before GATE the auto-zero takes part of it (at typ the points
  before GATE read up to -0.35).
- Fix: the grid is fixed to the CLK, not to phi: 19 points from 1.25 ns (before GATE rises
  at the pin, 1.5 ns) to 3.5 ns (after phi opens at every corner: 3.09 to 3.39 ns), every
  0.125 ns. At typ 90 % of a 10 mV pulse's energy at sq_in lies between 2.31 and 2.78 ns
  (the model's waveform), where the weight is smooth (0.73 to 0.76).
