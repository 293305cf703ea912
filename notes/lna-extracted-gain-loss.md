# The extracted LNA core lost 2 dB of gain at the band's top

- What failed: the first draw of layout/lna_core.tcl, extracted (capacitance only), in the
  lna bench with the first cut's ladder (signoff sim, four corners, 2026-12-20): gain_min
  23.3 / 23.7 / 21.9 / 22.1 dB (typ, slow_cold, slow_hot, fast_hot) against 26.2 / 26.2 /
  24.7 / 24.5 on the schematic, S11 up to -11.3 dB against -12.0; the gain peaked at
  3.6 GHz and fell to its minimum at 5.0 GHz.
- Cause: the multi-finger wiring. The generator's Metal1 and Metal2 strips on every
  source and drain run side by side over each finger: 97 fF from M1's drain (dm) to its
  source and 41 fF from dm to the output across the cascode, which loads the output's
  shunt-peaked resonance (0.24 pF) and pulls it down. On the second draw below, taking
  any one extracted capacitor out of the typical run moved gain_min by at most 0.35 dB,
  taking all out gave 25.9 dB: the loss is spread over many wires.
- Fix: (1) the drawing: Via1 and Metal2 on a source strip only in its lower 45 %, on a
  drain strip only in its upper 45 % (the generator's viasrc +45, viadrn -45), where each
  meets its Metal3 strap, so no source Metal2 faces a drain Metal2: dm to src 55 fF, dm to
  out 23 fF; gain_min 23.8 / 24.2 / 22.4 / 22.5 dB, S11 -11.5 dB at worst. (2) The ladder
  and Ll in spice/lna.spice searched again on the extracted core, for the pulse's energy
  gain (a search for gain_min alone raised it to 23.0 dB at the weakest corner but cost
  0.5 to 0.8 dB of pulse_gain_db, which Q10 follows): gain_min 23.3 / 23.7 / 22.0 /
  22.0 dB, S11 -12.1 dB at worst, NF 2.15 to 2.62 dB, pulse_gain_db 23.6 dB at the
  weakest corner against 22.9 with the first cut's ladder (lna and noise benches,
  extracted, RG included, 2026-12-20).
- What is left: the pulse's energy gain is still 0.3 dB (typ) and 0.4 dB (slow_hot) under
  the first cut's schematic (pulse_gain_db 25.55 and 24.01, lna bench on the first cut's
  files, 2026-12-20), and Q10 follows it: rx at typical with the extracted core and this
  ladder gave q10_fc 5.59 fC against 5.96 in the first cut's CI run, 0 errors at 10 and
  70 mV (signoff sim, 2026-12-20). That rx run took 17.8 minutes on a loaded machine
  against 7.4 to 11.2 for the first cut: the extraction turns M1, the cascode and MB into
  83 one-finger devices.
