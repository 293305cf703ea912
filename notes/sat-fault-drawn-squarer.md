# The planted low-gate-offset fault no longer reached the drawn squarer

- What failed: the fault squarer_low_gate_offset (signoff/autir.toml) patched
  spice/squarer.spice alone (RSU 9.6 um to 4 um). With the squarer drawn and its merged
  extraction simulated, the drawn RSU stayed 9.6 um: in a patched copy,
  `signoff sim signoff/autir.toml sat --corner fast_hot` (2026-12-21) stopped with
  "build/extracted/squarer.merged.spice is not an extraction of this cell: XRSU is rppd
  W=0.5 L=4 in the schematic and W=0.5 L=9.6 in the layout", and the row sat_min was not
  measured, which is no catch.
- Cause: the sign-off simulates the layout's extraction, so a fault in the schematic alone
  only breaks the match; the fault must be planted in the drawn cell too.
- Fix: the patch also sets l_rsu to 4.0 in layout/squarer.tcl, and the fault's build is
  `make extracted` (the copy's layout and merged extraction made again). In a patched copy
  (2026-12-21): the extraction holds XRSU l=4u, and sat reads sat_min_mv 9.1 at slow_cold
  (missed; and -19.8 at fast_hot on the integrator before main's change of the same day),
  against 64.9 and 86.7 on the drawn squarer as committed (sat bench, four corners: 108.1 /
  64.9 / 87.3 / 86.7 mV at typ, slow_cold, slow_hot, fast_hot). The whole faults check (which first reruns every row on a
  clean copy) was not run here.
