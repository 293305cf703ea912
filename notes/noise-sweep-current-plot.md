# The noise bench's sweep wrote nothing: a swept .noise leaves the integrated plot current

- What failed: the .noise over 1 to 8 GHz added to the noise bench for the datasheet's NF
  curve stopped the run with "no such vector inoise_spectrum" at its wrdata
  (signoff sim noise at typ, 2026-12-21), so nf_db was not measured either.
- Cause: ngspice writes a swept .noise as two plots, the spectral densities and then the
  integrated noise, and leaves the second one current; a one-point .noise (the bench's 4 GHz
  run) makes no integrated plot, so its wrdata found the spectrum.
- Fix: `setplot previous` after the sweep, back to the spectral densities. The sweep's 4 GHz
  point equals the bench's 4 GHz run (1.1148615601e-09 V/sqrt(Hz) at typ), and nf_db and
  nf_rf_db are unchanged (1.90931 and 3.98488 dB, as in the CI run of 2026-12-21);
  measure/datasheet.py checks that equality on every run it reads.
