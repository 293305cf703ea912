# Comparator: the SR latch gave the decision a memory

What failed: the first comparator cut read +-0.4 and +-0.7 mV windows as '1' after a '1'
(about 1 mV of systematic hysteresis at the latch input), typical corner, comparator block
bench, no mismatch.
Cause: the NAND SR latch was fed straight from the StrongARM outputs xa/xb. A NAND's
input capacitance depends on its held state (the nMOS under the input conducts or not),
so xa and xb were loaded unequally according to the previous decision.
Fix: xa and xb each drive one identical inverter (both precharged to the same state while
CLK is high), and a NOR SR latch sits behind them. The +-0.4 mV windows then decide right.
