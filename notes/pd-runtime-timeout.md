# pd timed out in a loaded CI run

- What failed: the CI run of 2026-12-22 at 1f86c39 (`bash .ci/run` on a fresh clone, with
  other simulations on the same 8 cores beside it) ended SIGNOFF FAIL on one item, idd_pd:
  "ngspice had not finished after 30 minutes" for pd at fast_hot. Every other item of the
  macro's sign-off passed, faults 6 of 6.
- Cause: the bench had no `minutes`, so its time-out was signoff's default of 30 minutes.
  pd runs the whole macro with the controller's 2,294
  transistors for 200 ns, some 8,100 time points at about 0.1 s each (its log): 13 minutes of
  one core alone (a scratch run of that deck, 2026-12-21), 21 minutes in the CI run of
  7f730fb, and more than 30 with the machine shared.
- Fix: `minutes = 60` for pd in signoff/autir.toml, as logic_power has. What makes its time
  points so many and so dear in power-down is not taken apart yet (design review H12, listed
  as review-ci-time).
