# Design review: tests and runs

The findings of the design review held on the plan (R1 to R8, "Design review of the
architecture"), each with the test or run that covers it in this first cut, its result, and
its state: closed (shown at typical, the first issue's corner), open (missed, with the
numbers), or pending for the second issue (corners and mismatch closed). Every figure names
the run that made it; runs are `signoff sim signoff/autir.toml BENCH --corner typ` on the
schematic unless another command is named, on 2026-12-20, on this machine (8 cores).

| finding | test or run | result | state |
|---|---|---|---|
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
R6_ROW
R7_ROW
R8_ROW

## The window budget at typical

WINDOW_TEXT

## Cases from the second review of the plan

The three cases of the issue "Cases from a second review of the plan" are entered, with
what was run, in `doc/design_review.rst`.
