Design review: cases from the second review of the plan
=======================================================

Cases found by reading the plan and the specification ("Cases from a second review of
the plan"), each restated here in the project's words, with what was run
and what was done. Figures name the run that made them.

1. A noisy coarse search decision leaves more than half an LSB
--------------------------------------------------------------

The plan's search decided bits 5 to 2 on one window each. At the weakest corner the bit-5
trial sits about 1.5 sigma from zero, so a few percent of calibrations drop the bit, and
the fine bits can no longer reach the right code: the residual is 1.5 LSB instead of 1/2 LSB,
and no single threshold fits both ends of the window budget.

Held for the plan. Fixed in the controller (``rtl/autir_cal.sv``): after bit 2 the code is
lowered by 2 and the 4-LSB step is repeated on a majority of three windows, then bits 1 and
0 are decided on a majority of three each; VALID comes 27 gated CLK edges after EN (at most
270.7 ns with the 0.7 ns output delay; 26 edges until the fix of design review H1, which
holds VALID one cycle more so that its first decision is a window with the threshold). Shown by the controller's bench (command bench
``logic``, case ``coarse_error``: bit 5 forced wrong for a zero-level from -2.45 to +1.45 LSB,
and each of bits 5 to 2 forced wrong within 1.5 LSB of its decision, 2524 runs, largest
residual 0.500 LSB, 0 failed); a copy of the controller without the redundant step failed the
same case (run by the helper that wrote the bench, not kept). The row ``logic_failures``
holds it. Taking the real residual off both ends of the threshold window is part of fixing
VTH from the corner data (the second cut).

2. The threshold circuit was off during calibration, so its offset was never trimmed
-------------------------------------------------------------------------------------

If the threshold circuit is switched off while CAL is high, its own offset and switch
injection appear only after calibration, untrimmed, and eat the empty windows' margin.

Held for the plan. Built otherwise from the start: the comparator's threshold is a 10 fF
cap_cmim on vip whose plate is switched exactly as in reception during calibration, with
VSS instead of VTH as its reference (and an identical dummy on vin), so calibration trims
the threshold circuit's offset too (``spice/comparator.spice``). The comparator's block
bench (``cmp_block``) prints the charge those switches leave on vip during CAL and its
vip-vin mismatch. Per mismatch seed the ``mc`` bench holds it (row ``mismatch_errors``).

3. Trim DAC settling used all the time before GATE
--------------------------------------------------

A code set at the CLK edge must act in that cycle's window, which may start 1.5 ns after
the edge; if the DAC alone may take 1.5 ns, any logic delay pushes its settling into the
window and the search takes wrong branches.

Held for the plan. Handled by the design: the DAC's cells run all the time and a code change
only moves them between two buses with small switches, so the DAC settles in tens of ps; the
controller's outputs in d_cosim come 0.7 ns after its CLK input (the logic's budget share),
and the receiving benches run with GATE at 1.5 ns, the earliest position (``rx``, ``wake``).
The flow constraint of the logic's 0.7 ns belongs to the controller's flow (the third cut;
listed in ``signoff/pending``).
