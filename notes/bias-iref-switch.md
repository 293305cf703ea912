# Half the bias current at slow_cold: the IREF switch ran out of gate drive

- What failed: rx at slow_cold in the first sign-off run (2026-12-20): every bit read '0',
  the search ended at code 0, and the macro drew 2.8 mW. An operating point of bias, LNA
  and squarer at slow_cold (scratch deck) gave 43 uA into nb_lna and 21 uA into nb_sq
  instead of 100 and 50, with V(IREF) at 1.06 V, against the bench reference's 1.08 V.
- Cause: the IREF switch was an nMOS whose source sits at MN0's Vgs (0.8 V at slow_cold);
  with its gate at 1.08 V it had 0.3 V of drive, so the pin rose into the bench reference's
  compliance and only about 20 uA came in.
- Fix: a pMOS switch (gate on en_b). The same deck now gives 92 uA and 42 uA at slow_cold
  (V(IREF) 0.71 V) and 100 uA and 49 uA at typical. What is left at slow_cold is the
  pMOS mirrors' headroom under nb_sq (0.87 V): part of the corners' work in the second cut.
