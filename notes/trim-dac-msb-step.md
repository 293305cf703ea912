# The trim DAC's step from code 31 to 32 is missing

- What failed: review run review_r3 at typical (2026-12-20, trim DAC with half cells and
  1 uA units): at i_os +6 uA the search ended at code 30, two codes below code 32 at +4 uA
  where one was expected, and the sweep's fit of one LSB gave 0.33 fC against 0.669 fC
  measured at 32 to 33 (review_r7_frozen). A DC operating point of trim_dac alone (scratch,
  build/; GATE high, CAL low, iop and ion held at 0.55 V, nb_dac 10 uA) gave a window
  current i(iop) - i(ion) that steps by 4.11 to 4.13 uA a code from 29 to 34, except
  31 to 32: 0.05 uA.
- Cause (not isolated): the bit-5 halves (32 units, 32 uA each) deliver about 1 uA less
  than 32 units; a likely reason is the 0.5 um / 0.13 um switch in series with each half,
  now carrying four times the current of the first version.
- Fix: the bit switches are sized with their current (0.5 um for bits 0 to 2, then 1, 2 and
  4 um) and the bus crossing switches are 8 um. DC operating points of trim_dac alone over
  all 64 codes (typical, GATE high, CAL low, iop/ion at 0.55 V, scratch deck, 2026-12-20):
  every step lies between 4.05 and 4.33 uA (mean 4.14 uA), monotonic. The corners' check
  is part of the second cut.
