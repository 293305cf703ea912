# The model's LNA gain, taken with the squarer on ideal sources, put Q10 15 % high

- What failed: the first model (model bench, typ, 2026-12-21) took the LNA's complex gain
  H(f) from an .ac of the lna bench's circuit, the squarer's outputs held at a fixed
  voltage by ideal sources. Its charge for a 10 mV pulse was 58.3 fC at the window's end
  against 50.8 fC on transistors (error_pct 14.8, against the row's 15).
- Cause: the transistor window's sq_in carried 11 % less energy than the model's (its own
  waveform, run through the model's squarer and integrator, gave 52.1 fC). Tone bursts of
  the LNA into the squarer on the integrator and trim DAC, as in the receiver, against the
  same with ideal sources (typ): 5.1 % less gain at 3.1 GHz, 2.1 % at 4 GHz, 0.8 % at
  5 GHz. The squarer's gate-drain capacitance carries iop/ion's own impedance (the
  integrator's cascode) back to its gates and so to sq_in; with ideal sources there it
  sees none. The pulse's energy at sq_in lies mostly near 3 GHz, where the gain peaks.
- Fix: the model's LNA run (benches/model/lna.sp, .ac and .noise) loads the squarer with
  the integrator and the trim DAC (the integrator resting in its auto-zero, where iop/ion
  see the cascode's source as in the window). typ: 54.6 fC, error_pct 7.6. The rest of
  the gap was the LNA's compression (notes/model-lna-compression.md).
