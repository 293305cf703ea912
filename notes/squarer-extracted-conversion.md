# The drawn squarer lost 29 % of its conversion to wiring capacitance

- What failed: the first draw of layout/squarer.tcl, extracted, in the squarer bench
  (signoff/squarer.toml: a 10 mV pulse through the LNA, iop and ion held at VDD - 0.3 V,
  typ, 2026-12-20): 33.9 fC in the 1 ns window against 47.8 fC on the schematic without
  wire estimates and 41.9 fC with the first cut's estimates (cw_g1 8 fF, cw_g3 12 fF, cw_d1,
  cw_d2 and cw_s 10 fF each).
- Cause: the same run with one group of extracted capacitors taken out at a time: all of
  them 47.6 fC (the drawn devices' junctions cost nothing), the gate nets' 40.6, d1's and
  d2's 40.2, s's 34.7, sq_in's 34.5. The driven gates' capacitance loads the LNA through
  the 400 fF coupling caps (sq_in's pulse energy fell 11 %) and divides the gate signal;
  d1 and d2 (28 and 27 fF, 7.3 fF between them, against 10 fF estimated) shunt the pair's
  4 GHz current on its way into the quad and shift its phase against the quad's drive.
  The gate buses ran 58 um from the coupling caps across the idle caps' column, and the d1
  and d2 straps ran side by side over whole rows, beside the straps of ion, iop and s.
- Fix, in three steps, each on the same run: (1) d1 and d2 as short straps that never run
  side by side, in narrow bands at the strips' outer ends, far from ion, iop and s: 37.4 fC;
  (2) the coupling caps in the column next to the devices, their tabs at their inner
  edges, each gate bus ending at the last unit it feeds, the driven buses between the idle
  ones, and sq_in's TopMetal1 over the plates: 37.8 fC; (3) the pair's units source, drain,
  source, so that d1 and d2 take the shared middle strip (the junction area the schematic's
  ad assumes; drain, source, drain had twice that): 39.3 fC.
- What is left: 39.3 / 39.3 / 19.9 / 28.3 fC (typ, slow_cold, slow_hot, fast_hot) against
  47.8 / 48.1 / 25.6 / 34.3 on the schematic without estimates, 18 to 22 % less, and 6 %
  under the first cut's estimates at typ (squarer bench, extracted and --schematic,
  2026-12-20). Taking the remaining groups out one at a time: g1 and g3 +13 %, d1 and d2
  +9 %, sq_in +2 %, s +2 %. Most of it is in the devices' own wiring: the generator's
  full-width Metal1 strips, drain 0.25 um beside source, give 5.2 fF from each of d1 and d2
  to s in the pair and 3.9 fF from each to ion and to iop in the quad; and each coupling
  cap's bottom plate gives its gate about 5 fF to the substrate. The squarer's input now
  reads 96.9 fF at 4 GHz (75.0 fF on the schematic), the LNA's load (ngspice AC runs, typ).
- Part of the gap is not wiring: signoff simulates the extraction one device a finger, and
  the kit's model then counts each finger's outer gate fringe (notes/extraction-per-finger-
  devices.md). With the fingers merged and every wiring capacitor kept, the drawn squarer
  reads 47.3 / 46.9 / 24.7 / 34.1 fC at the four corners; with the fingers merged and no
  wiring capacitor, 57.9 fC at typ (the extraction's pre_layout=0 also trims the model's
  overlap, which the extracted wiring is meant to replace), so the wiring costs 18 % there
  (squarer bench, 2026-12-20).
- Superseded (2026-12-21): the squarer is now drawn without a tail, from the same floor
  plan and strap rules (notes/squarer-tailless-redraw.md).
