# pd: the power-down operating point leaves the comparator's SR latch metastable

- What failed: the operating point under the `pd` bench (whole macro, EN low) puts the
  comparator's SR latch at its symmetric state, q = qb = 0.66 V at fast_hot (0.61 V at
  typical), with cmp at 1.0 V: the macro's VDD pin draws 127.6 uA at fast_hot and 38.4 uA
  at typical (signoff sim pd, fast_hot and typ; the initial transient solution in run.log). A power-down
  current taken from the operating point would fail the 10 uA row by a factor of 13.
- Cause: in power-down the latch rests precharged (xa = xb = VDD), so both SR inputs are
  inactive and the NOR pair is two cross-coupled inverters with a symmetric DC solution.
  The operating point converges (dynamic gmin stepping) onto it; the transient leaves it
  within about 2 ns (q high, cmp high), and then the whole macro draws 1.54 uA.
- Fix: the bench takes idd_ua from the transient, averaged over 100 to 200 ns, and prints
  idd_early_ua (50 to 100 ns) beside it to show that it had settled. Proposed to the
  comparator's owner: a power-down state for the SR latch (for example pdx holding one side),
  so that there is no symmetric state to converge on and cmp is defined at wake-up.
- Done since: the comparator's SR latch now has a power-down state (an nMOS driven by pdx
  holds q low, notes/comparator-powerdown-sr-latch-state.md): the operating point under pd
  at fast_hot has q = 0 and cmp = 0 and draws 1.51 uA; the bench still takes idd_ua from the
  transient.
