# .noise: a resistor's instance temp= gives the wrong source noise

- What failed: the noise figure of a plain 50 ohm source into a noiseless load, with the
  source resistor given `temp=16.85` (290 K) as the noise bench was first planned, read
  F = 1.093 (0.39 dB) instead of 1.000 in ngspice-45, at a 25 C circuit. temp=-273 gave
  the noise of 27 K: the noise is taken at temp + 300.15 K, not temp + 273.15 K.
- Cause: ngspice-45's resistor noise with an instance temperature (seen here, scratch
  decks, typ header); `dtemp=` is applied correctly, and `temper` in an instance
  expression did not evaluate to the circuit temperature either.
- Fix: benches/noise.sp reads the corner temperature back from RS (`@rs[temp]`) after the
  operating point, sets `alter rs dtemp = 16.85 - temp` and runs .noise; it writes t_rs_k
  beside inoise, and measure/noise_post.py prints it (290 at every corner), fails the run
  unless it is 290 K, and takes F = inoise^2 / (4 k 290 K 50 ohm). The same check showed
  the kit's rppd, rhigh and rsil give 4kTR in .noise (within 1e-4 at 1 GHz, sparse solver).
