# The empty window after a 70 mV '1' reads higher (listed miss)

- What failed: rx (2026-12-20, folded integrator, VTH 0.30 V): isi_fc, the empty windows
  right after a 70 mV '1' against the mean of the other empty windows, 0.24 fC at typical,
  0.81 at slow_cold, 0.54 at slow_hot, 0.18 at fast_hot, against the architecture's 0.1 fC
  (design review F3). Every bit is still decided right (margins of 8 sigma and more). The
  shift grows with a run of strong '1's: at slow_cold an empty window after three 70 mV
  '1's sat 1.4 mV (1.1 fC) above the others.
- Attempt 1: the squarer's gate resistors 2.5 kOhm instead of 10 kOhm (the coupling
  networks settle in 1 ns, not 4): isi_fc 0.73 fC at slow_cold, 0.24 at typical, and Q10
  fell by 12 % (the lower high-pass corner cost signal). Reverted.
- Attempt 2: a stronger common-mode restore in the dump (the common mode of vip/vin fell
  by 0.1 V over a run of strong '1's): a 60 uA replica and 2 pF for vcm, 12 um switches.
  isi_fc 0.76 fC at slow_cold. Kept (it does restore the common mode), not the cause.
- Diagnosis so far (scratch runs, slow_cold, 2026-12-20): the LNA, bias block, squarer,
  integrator and trim DAC without the comparator move the window after three 70 mV pulses
  by -0.1 mV (the other sign); the integrator and comparator with ideal bias and synthetic
  strong windows (150 fC differential, 200 fC common) move the next window by +0.05 mV.
  What is left is the comparator (with its threshold on) after consecutive saturated
  windows in the whole receiver.
- Status: open, listed in signoff/pending with the figures; a third attempt belongs with the
  comparator's owner.
