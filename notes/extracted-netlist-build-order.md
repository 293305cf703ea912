# signoff extract refused the configuration that names the merged netlist

- What failed: with `extracted = "build/extracted/CELL.merged.spice"` for both drawn cells
  in signoff/autir.toml, `make extracted` on a fresh clone (2026-12-21) stopped at its first
  step: `signoff extract signoff/autir.toml lna_core` printed "FAIL lna_core: extracted of
  lna_core: there is no file build/extracted/lna_core.merged.spice". The merged file is made
  from what signoff extract writes, so it can't be there first; CI runs `make test` on a
  fresh clone.
- Cause: signoff extract reads the whole cell entry, and checks that the project's own
  netlist exists before it extracts.
- Fix: the path is an entry of [vars] (`extracted = "build/extracted/{cell}.merged.spice"`,
  each drawn cell's `extracted = "$extracted"`), and the Makefile runs
  `signoff extract signoff/autir.toml -D extracted= CELL`: the emptied entry is the cell's
  default, Magic's own netlist, which it writes to build/extracted/CELL.spice;
  layout/merge_fingers.py then writes CELL.merged.spice. `make test`'s signoff target
  depends on `extracted`. On a fresh clone `make extracted` then wrote both merged netlists,
  and signoff sim used them ("extracted by the project" in the run's cells.spice).
