# mc: single seeds stopped on the package with Sparse 1.3

**Seen.** In `bash .ci/run` on a fresh clone of 4283aca, 2026-12-21 (the RF stimulus with
ten-digit PWL times; the run was stopped before its end, and CI on the same commit ended
SIGNOFF FAIL on its spec check), `mc` at typ, seed 1, stopped at 322.37 ns: "Timestep too
small ... trouble with node vss". The other 29 typ seeds ran through. The stop is in the
fifth data window, during the 10 mV pulse, while the integrator's gate delay chain (g13,
g14) switches.

**Taken apart.** On the package the whole macro hangs on VSS's two bond wires (1 nH each).
A raw file of the last nanosecond before the stop (all nodes saved from 321.8 ns) shows the
step cut from 1 ps to 1e-21 s while VSS, and every node with it, jumps by tens of uV between
Newton iterations. Options tried on that seed's deck (scratch folders, five runs side by
side, so times are only relative):

| option | seed 1 | C_int (fF) | time |
|---|---|---|---|
| none (the CI run's deck) | stops at 322.37 ns | 739.80 (measured before the stop) | - |
| itl4 = 40 | stops at the same point | - | - |
| tmax 20 ps | runs through | 730.92 | +38 % on seed 2 |
| reltol = 3e-4 | runs through | 739.84 | +55 % on seed 2 |
| method = trap | runs through | 740.69 | +6 % |
| vntol = 1e-7 | runs through | 739.80 | +0 % |

Each of these only moves the time steps, and another seed stops instead (`signoff sim mc`,
30 seeds at typ and 10 at slow_hot, 2026-12-21):

- vntol = 1e-7 with the deck's 1 Tohm shunt (rshunt, taken for seed 10's operating point
  before the package, notes/mc-seed-operating-point.md): typ seed 9 stopped at 33.25 ns
  (node vss).
- without the shunt: slow_hot seed 1 stopped at 50.25 ns and typ seed 24 at 292.42 ns (node
  vth#branch); 35 other seeds ran through before the run was stopped, and all 40 found their
  operating point.
- without the shunt, method = trap: one slow_hot seed stopped at 274.02 ns (the reference
  charge's PWL corner).
- with KLU (`.option klu`, as rx_cells) and without the shunt: slow_hot seed 8 stopped at
  104.0 ns (node vss), though KLU had run the stopped decks of typ seeds 1 (with the shunt,
  to 330 ns: C_int 739.80240 fF, as Sparse without the shunt to eight digits), 9 and 24 and
  of slow_hot seed 1 through.

Most stops fall right after a breakpoint (the noise sources' 250 ps steps, a PWL corner).
On slow_hot seed 1's deck cut to 55 ns, trtol = 14 still stopped (so not the truncation
error); a 10 fF or 1 pF capacitor from VSS to ground, cshunt = 1e-18, chgtol = 1e-16 or
10 kOhm across each bond wire each ran it through. The steps before the stop grow from
1e-16 s and are cut by eight (a Newton failure) near 1e-14 s, again and again. The macro's
potential against the board is held by the bond wires, whose companion conductance h/L
vanishes as the step shrinks, and by the few fF of the pins' gates: a nearly singular
matrix at the smallest steps.

**Fix.** `benches/mc.sp` sets `.option cshunt=1e-18` (1 aF from every node to ground, a
minimum-size gate here being some 0.2 fF), which keeps every node's diagonal at C/h as the
step shrinks, and drops the 1 Tohm shunt. With it slow_hot seed 1 (Sparse, to 55 ns) and
slow_hot seed 8 (KLU, to 110 ns) ran through. `signoff sim mc` with it (2026-12-21): all 30
seeds at typ and 10 at slow_hot ran through from a converged operating point (dynamic gmin
stepping), 0 wrong decisions in every seed, codes 30 to 35 (typ) and 30 to 37 (slow_hot),
margins 73.2 to 84.5 and 23.0 to 26.3 sigma at typ, 29.5 to 41.6 and 22.5 to 25.2 at
slow_hot; seeds 2 to 5 at typ give the same figures as without it to within 0.2 % (Q10,
threshold, margins). The receiving benches keep ngspice's defaults: in the run above rx ran
through at every corner and wake at the three it reached (wake's deck is the one that ran
through at fast_hot in the CI run of 7f730fb).
