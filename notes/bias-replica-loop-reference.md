# The LNA's replica loop first held the wrong current at slow_cold

- What failed: the first cut of the bias block's LNA loop (scratch operating points of bias,
  LNA and squarer at the four corners, 2026-12-20): the replica MR carried 85 uA at typ and
  74 uA at slow_cold instead of the 93 uA its ratio gave, so M1 ran at 4.8 and 4.2 mA and
  the loop corrected little of the mirror's spread; MR2 sat 1 to 8 mV below its Vdsat.
- Cause: two. (1) The loop's reference sink was one nMOS of 0.83 um / 1 um copying MN0
  (4 um / 1 um) for 10.4 uA: the narrow device's threshold differs from MN0's and the
  ratio moved with the corner. (2) MR2's drain hung under a pMOS diode of 9 x 4 um /
  0.5 um whose Vsg (0.52 V at typ) left q at 0.68 V typical and 0.51 V at slow_cold, too
  low for MR2 over MR, so MR's drain sat lower than M1's.
- Fix: the sink is two MN0 units in series (IREF/2 = 25 uA, same width and length as
  MN0), and the replica's pMOS diode MD is 11 x 8 um / 0.5 um with MDC 3 units of it
  (91.7 uA in MR): MR2 is 48 to 55 mV above Vdsat at every corner, MR carries 89 to 96 uA,
  and M1 / MR is 55.7 to 56.3 over the four corners (same scratch deck). What is left of
  the spread is the sink's drain (k, 0.54 to 0.95 V) against MN0's own (0.47 to 0.56 V).
