# The trim DAC's LSB was a quarter of what the budget allows

- What failed: zero-level decks at typical (blocks as in autir_rx, code 32 against 40,
  scratch, 2026-12-20) gave one LSB of 0.15 fC at the integration capacitor with 0.25 uA
  unit cells (1 uA of window current a code): a range of +-4.9 fC, against a 10 mV pulse of
  about 6 fC and a wake-up transient of 3 fC at the first decision.
- Cause: the integrator keeps only a small share of a current spread evenly over the window
  (the charge loss at iop/ion, notes/integrator-charge-loss.md), less than of a pulse late
  in the window; the unit current had been sized for 1 fC per uA.
- Fix: 1 uA unit cells (nb_dac's 10 uA into a 10-unit diode): one LSB is 0.61 to 0.63 fC
  (review_r3, review_r7_frozen), about Q10 / 9.5 at typical, range about +-19 fC.
