# The squarer's gate bias needed more than VDD at slow_cold

- What failed: operating points of the bias block, squarer, integrator and trim DAC
  (scratch, 2026-12-20, the squarer with its tail): nb_sq, the upper gates' bias, needed
  1.20 V at slow_cold (VDD 1.08 V) with an ideal 50 uA source; from the bias block's pMOS
  mirror it stopped near 0.95 V and the tail carried 0.33 mA at slow_cold and 0.36 mA at
  slow_hot, against 0.66 mA at fast_hot.
- Cause: three stacked levels under the quad's gate (the tail's and the lower pair's Vds
  set by resistors in the gate chain, then the quad's Vgs, 0.55 to 0.6 V cold and slow)
  leave the pMOS source of nb_sq no headroom at 1.08 V.
- Fix: no tail. The lower pair's sources sit at VSS and MBT is the lower pair's replica
  (1/6); the tail had kept the driven device's linear current (at 4 GHz) off the outputs,
  which the first cut's diode loads turned into a swing of the integrator nodes, but the
  folded cascode's input holds iop/ion at about 250 ohm and the common part cancels in
  vip - vin. nb_sq is then 0.67 to 0.82 V and the lower pair carries 0.23 to 0.30 mA a side
  at every corner; every device keeps at least 65 mV above Vdsat (sat bench).
