# A 10 mV pulse compresses the LNA's output: the linear model put Q10 8 % high

- What failed: the model with the LNA's gain on its receiver load
  (notes/model-lna-load.md) gave 54.6 fC against 50.8 fC on transistors at typ
  (error_pct 7.6; model bench, 2026-12-21).
- Cause: at 10 mV the linear LNA swings sq_in to 183 mV peak; the transistor window's
  sq_in carried 5.1 % less energy than the linear model's (same timing: the best shift
  between the two waveforms is 0 ps). Tone bursts of the LNA on its receiver load (typ)
  show the output compressing with its own swing: the fundamental 3.7 % under the linear
  one at 0.17 V (4 GHz, 6 mV) and 4.6 % at 0.185 V (3.1 GHz, 4 mV); at the same output
  swing the three tone frequencies (3.1, 4.0, 5.0 GHz) fall on one curve within about
  1 %, while at the same input they do not: the cascode and the load limit the output.
- Fix: the model takes the LNA's compression as an odd polynomial at sq_in,
  v_sq = v_lin + a_3 v_lin^3 + a_5 v_lin^5, fitted to the describing function of tone
  bursts at 3.1 and 4 GHz (benches/model/lna_tones.sp, its own block run at each corner).
  Model bench (signoff sim, four corners, 2026-12-21, the final decks): error_pct 1.00 at
  typ (51.29 against 50.78 fC at the window's end), 3.69 at slow_cold (72.79 against
  70.20), 2.37 at slow_hot (29.93 against 29.24), 0.28 at fast_hot (29.31 against 29.23).
- What is left: the static polynomial compresses the pulse's peak (183 to 173 mV at typ)
  where the transistor LNA also loses some of its later ringing (the tank's energy after
  the peak); and the squarer's and the integrator's own large-signal loss (the transistor
  sq_in through the model's squarer and integrator reads 2.5 % high at typ) is not in
  the model. The two partly cancel.
