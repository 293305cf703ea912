# LNA noise figure under the kit's RF MOS model (rfmode=1): 4.9 dB (open)

- What failed: with `rfmode=1` on M1 and M2 (scratch decks, typ, same circuit), NF at
  4 GHz reads 4.9 dB (budget 4.0 typ, row 5.0) and gain_min 20.5 dB, against 2.05 dB and
  26.2 dB with the default model that signoff and the extracted netlist use.
- Cause: the RF model adds a fixed gate resistance offset rgo = 40 ohm per instance (op
  shows rg = 40.6 ohm for 54 fingers; rshg = 3 ohm/sq adds only 0.6 ohm): in .noise it is
  the largest source after RS. My reading (not checked against kit documentation): the offset
  models the gate feed of a fixed RF layout, not a 58-finger gate contacted at both ends
  (hand estimate 0.6 ohm).
- Fix: none in the netlist; the benches use the default model (rfmode=0) as extraction
  does. The layout must keep the gate feed near that estimate (wide gate bus, both ends,
  many contacts): each ohm of gate resistance costs about 0.06 dB of NF (the 40 ohm
  offset's noise was 0.89 of RS's).

## Drawn gate (second cut, 2026-12-20)

- The drawn gate's resistance, computed from layout/lna_core.tcl (58 fingers of
  5 x 0.13 um contacted at both ends, salicided poly 7 ohm/sq, contacts, vias and the M2
  gate ring, formula beside RG in spice/lna.spice), is 1.08 ohm: RG in series with the
  gate, in every bench. The noise bench prints nf_db with it (2.15 dB at typ, extracted)
  and nf_rf_db with rfmode=1 on every lv nMOS and RG taken out (2.05 dB at typ).
- The RF model's offset rgo is per instance. The extracted core has one instance a
  finger, so M1's 58 offsets of 40 ohm are in parallel (0.69 ohm), while the schematic's
  one instance of 58 fingers gets 40 ohm once: nf_rf_db is 2.05 dB on the extracted core
  and was 4.9 dB on the schematic. Neither reading describes the drawn gate; RG does.

## Merged fingers (2026-12-21)

- The sign-off now simulates the extraction with each device's fingers merged, so M1 is
  one instance of 58 fingers and gets the 40 ohm offset once, as the schematic did:
  nf_rf_db 4.04 / 3.61 / 4.59 / 4.55 dB (typ, slow_cold, slow_hot, fast_hot) with the
  ladder searched on that netlist, against 2.03 / 1.76 / 2.40 / 2.40 dB with the same
  ladder on one instance a finger (notes/lna-merged-core-retune.md). RG still stands for
  the drawn gate in nf_db (1.98 dB at typ).
