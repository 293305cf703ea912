# rx_cells: no operating point with the controller on transistors

- What failed: the rx_cells deck (the whole macro, autir_rx cells=1: the flow's netlist of
  kit cells, EN low at t = 0) found no operating point at typ: dynamic and true gmin
  stepping, source stepping and ngspice's transient fallback ("timestep too small") all
  failed (signoff sim rx_cells --corner typ, 2026-12-21, before the package). The same
  deck with the d_cosim controller converged by dynamic gmin stepping. The logic_power
  bench (the same cells alone) converges at typ only by source stepping, and pd (the whole
  macro with the cells) by dynamic gmin stepping at fast_hot.
- Tried, each an operating point alone of the same deck (scratch copies, typ): without the
  noise sources, VTH at 0.3 V, EN held at 0 V, a 1 Tohm shunt on every node
  (rshunt=1e12), reltol=1e-4, gmin=1e-10, more gmin and source steps (itl1=1000,
  gminsteps=200, srcsteps=200), ngspice's optran: every one failed the same way. ngspice
  warned of a singular matrix at a flip-flop's internal node
  (xrx.xcal.xtrim_0___dffe_pn0p_.db), which with its clock low sits between two open
  transmission gates and reaches DC only through gmin.
- Cause: the linear solver. With KLU (`.option klu`) in place of Sparse 1.3 the same deck
  converged by dynamic gmin stepping; the flip-flop nodes are where Sparse's pivoting
  breaks down once the controller's 2,300 transistors join the receiver's.
- Fix: rx_cells runs with `.option klu` (transient only; KLU is not used for .noise).
