# The LNA ladder missed S11 on the merged-finger cores

- What failed: the sign-off switched to the extractions with each device's fingers merged
  (signoff/autir.toml; notes/extraction-per-finger-devices.md), with the tailless squarer
  drawn as the LNA's load. The ladder of spice/lna.spice, searched on the core of one
  device a finger, gave s11_max_db -8.30 / -8.15 / -8.70 / -8.81 (typ, slow_cold,
  slow_hot, fast_hot; lna bench, signoff sim, 2026-12-21), against the architecture's LNA
  budget of -10 dB at typical; the locked row (-7 dB) held. gain_min_db 26.31 / 26.94 /
  25.11 / 25.07, pulse_gain_db 27.30 / 28.09 / 25.71 / 25.94, nf_db 2.08 / 1.76 / 2.47 /
  2.52.
- Cause: the merged netlist gives M1 the kit's outer gate fringe once instead of once a
  finger (113 fF less gate capacitance), which moves the gate loop's series resonance and
  real part away from the match the old ladder was searched for.
- Fix: C1, L2, C2, Lg, Ls and Ll searched again (Nelder-Mead, scratch script over the lna
  bench's decks, four corners, 2026-12-21) for the highest lowest-corner pulse_gain_db
  within the budget, 0.5 dB of margin on each limit, Ls >= 0.3 nH (where the search
  ended). C1 34.6 um (1.80 pF), L2 3.52 nH, C2 11.0 um (0.18 pF), Lg 4.64 nH, Ls 0.300 nH,
  Ll 10.27 nH, each inductor with its Q = 10 loss. lna and noise benches (signoff sim,
  2026-12-21), typ / slow_cold / slow_hot / fast_hot: gain_min_db 23.79 / 24.25 / 22.74 /
  22.61, s11_max_db -10.53 / -10.34 / -10.48 / -11.13, pulse_gain_db 28.43 / 29.39 /
  26.77 / 26.69 (+1.0 dB at the weakest corner), nf_db 1.98 / 1.70 / 2.35 / 2.36, gd_4g_ps
  186 / 193 / 182 / 174 (277 / 295 / 248 / 252 before). The squarer's row (squarer bench,
  drawn LNA core and squarer, 2026-12-21): 74.5 / 103.0 / 42.3 / 43.3 fC, against
  58.9 (typ), 34.3 (slow_hot) and 37.8 fC (fast_hot) with the old ladder; 99.3 to 99.6 % of
  each pulse's charge falls in the 1 ns window.
- What it costs: the gain now peaks near 3.1 GHz and falls about 10 dB to 5.0 GHz (gain_max
  33.7 dB at typ): the search trades in-band flatness for the pulse's energy, part of which
  lies below the band. The gain at 2.4 GHz rose from about 21 to 29 dB (slow_hot), so the
  LNA passes more of what lies below the band; the specification asks no rejection there.
  The larger Ll loss (25.8 ohm) drops sq_in's DC level to 0.64 V at slow_hot, where the
  cascode keeps 67 mV above its Vdsat (104 mV before; scratch operating points). The ladder
  goes with the merged netlist: on Magic's netlist of one device a finger it gives S11 up
  to -6.8 / -6.3 / -6.6 / -7.4 dB and gain_min 19.0 / 19.3 / 17.9 / 18.1 dB.
- nf_rf_db (the kit's RF MOS model, rfmode=1, printed, gating nothing): its fixed gate
  offset rgo of 40 ohm counts once a device. With the merged netlist M1 has it once, as on
  the schematic: 4.04 / 3.61 / 4.59 / 4.55 dB with this ladder; the same ladder on the
  netlist of one device a finger, where M1's 58 offsets are in parallel, gives 2.03 / 1.76 /
  2.40 / 2.40 dB (scratch configuration, noise bench, 2026-12-21). nf_db with RG, the
  drawn gate's computed resistance, reads 1.98 dB at typ merged and 2.19 dB one device a
  finger (the per-finger fringe's extra gate capacitance). Neither nf_rf_db describes the
  drawn gate (notes/lna-rf-model-gate-resistance.md), but the merged figure now sits above
  the architecture's 4.0 dB NF budget at typ and 4.6 dB at the hot corners if it were read
  as the noise figure.
