# Comparator: power-down current through a forced latch node

What failed: the comparator block bench's power-down run drew 59 uA, then 111 uA
(typical), against a leakage-only budget.
Cause: with CLK held low the StrongARM latch evaluates with equal inputs, so a forcing
device was added for a definite state. First it pulled a preamp output low, through its
30 kohm load (59 uA); then it pulled a latch output low, fighting the latch when it held
the other state (111 uA).
Fix: no forcing device. A power-down detector (pdx, high when nb_cmp carries no current)
makes clkb = NOR(clk, pdx): in power-down the latch rests precharged with its tail off.
Power-down current 7.6 nA at typical.
