# AUTIR receiver macro: the project's commands. Run from the project's root.
#   make typ      the rx bench at typical (the whole receiver on transistors), its figures
#                 and doc/rx_typ.png (RFIN, sq_in, vip - vin, DOUT)
#   make corners  every bench at every corner, rx_cells (the controller on transistors) at
#                 typical, and the mismatch bench over its 30 seeds at typical and 10 at
#                 slow_hot (the corner of the lowest Q10)
#   make test     pytest, then signoff run (the sign-off, whose last line is the verdict),
#                 then the list of what is still open (signoff/pending)
#   make layout   the drawn cells (layout/CELL.tcl, Magic Tcl from the kit's generators)
#                 to build/layout/CELL.gds
#   make extracted  each drawn cell's extraction (signoff extract) with the parallel
#                 fingers merged into build/extracted/CELL.merged.spice (layout/merge_fingers.py):
#                 the netlists that the sign-off simulates (signoff/autir.toml says why)
#   make extract  the same, then each drawn cell checked (DRC, LVS, extraction and its own
#                 row, in signoff/CELL.toml) and the drawn blocks' benches rerun on them
#   make layout-png  doc/CELL_layout.png of each drawn cell
#   make model    the model against the transistors (command bench model) at every corner
#   make ber      the model's bit error rate from 1 to 20 mV at every corner (command bench
#                 ber) and doc/ber.png (model/plot_ber.py)
#   make datasheet  doc/datasheet.md and its curves doc/datasheet_*.png from the last
#                 sign-off run (make test; RUN=... for another, RUN_NAME="..." to name it)
#   make flow     the controller through the OpenROAD flow (flow/run_flow.sh: ORFS from
#                 scratch into build/flow/, then its timing at the kit's corners)
#   make logic-spice  the flow, then spice/autir_cal_cells.spice from its netlist
#                 (flow/netlist_to_spice.py): the controller on transistors in pd
#   make logic-layout  a flow run of its own (build/flow_layout), its netlist checked against
#                 the committed one, then its routed layout as a cell: signoff run
#                 signoff/autir_cal.toml (the kit's KLayout DRC, LVS against the same run's
#                 netlist, the extraction, and the controller's power on it, its coupling
#                 capacitance grounded); make test runs it beside the macro's sign-off
# signoff (on PATH) is the project's sign-off tool; only SIGNOFF PASS is signed off.

PYTHON ?= python3
# cores for the sign-off runs (a shared machine: make extract JOBS=2)
JOBS ?= 8
CONFIG := signoff/autir.toml
CORNERS := typ,slow_cold,slow_hot,fast_hot
SIM_BENCHES := lna noise bbnoise int_weight sat cmp_block bias_block bias_loop wake rx pd logic_power
# The drawn cells: layout/CELL.tcl, each with its configuration signoff/CELL.toml.
DRAWN := lna_core squarer
# The benches whose rows are judged on the extracted cells (the LNA core and the squarer).
EXTRACTED_BENCHES := lna noise int_weight
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

include rtl/rtl.mk

.PHONY: typ corners test pytest signoff pending stimulus layout extracted extract layout-png model ber datasheet flow logic-spice logic-layout signoff-macro

typ: rtl extracted
	signoff sim $(CONFIG) rx --corner typ
	$(PYTHON) measure/plot_rx.py build/signoff/autir.sim.rx/spec/rx/typ/rx_wave.txt doc/rx_typ.png

corners: rtl extracted
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNERS)
	signoff sim $(CONFIG) rx_cells --corner typ
	signoff sim $(CONFIG) mc --corner typ --samples 30
	signoff sim $(CONFIG) mc --corner slow_hot --samples 10
	signoff sim $(CONFIG) logic
	signoff sim $(CONFIG) flow

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-off of the macro and, beside it, the controller's routed layout (its own flow run
# and configuration: about 35 minutes, most of it its one transient), each target's output
# kept together; then the drawn cells.
signoff: rtl layout extracted
	$(MAKE) -j 2 --output-sync=target signoff-macro logic-layout
	$(foreach cell,$(DRAWN),signoff run signoff/$(cell).toml -j $(JOBS) &&) true

signoff-macro:
	signoff run $(CONFIG) -j $(JOBS)

# Magic in batch writes the GDS; KLayout then adds the EXTBlock that Magic leaves out of
# rppd resistors (layout/extblock.py). build/layout/ is never committed.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.magic.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/$*.magic.log; echo "make: Magic wrote no $@" >&2; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# Magic's netlist (one device a finger) from signoff extract, then its fingers merged; the
# sign-off needs the merged file before it runs. signoff extract refuses a configuration
# whose extracted file is missing, so it runs with that entry emptied (-D extracted=: the
# cell's default, Magic's own netlist). build/extracted/ is never committed.
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.spice: build/layout/%.gds spice/%.spice
	signoff extract $(CONFIG) -D extracted= $*

build/extracted/%.merged.spice: build/extracted/%.spice layout/merge_fingers.py spice/%.spice
	$(PYTHON) layout/merge_fingers.py $< $@ spice/$*.spice

.PRECIOUS: build/extracted/%.spice

extract: extracted
	$(foreach cell,$(DRAWN),signoff run signoff/$(cell).toml -j $(JOBS) &&) true
	signoff sim $(CONFIG) $(EXTRACTED_BENCHES) --corner $(CORNERS) -j $(JOBS)

# The committed pictures of the drawn cells (generated: layout/plot_layout.py).
layout-png: layout
	$(foreach cell,$(DRAWN),KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py -rd gds=build/layout/$(cell).gds -rd png=doc/$(cell)_layout.png &&) true

# The model and its BER sweep: command benches that run their own block simulations of
# the drawn cells' extractions (make extracted first).
model: extracted
	signoff sim $(CONFIG) model --corner $(CORNERS) -j $(JOBS)

ber: extracted
	signoff sim $(CONFIG) ber --corner $(CORNERS) -j $(JOBS)
	$(PYTHON) model/plot_ber.py build/signoff/autir.sim.ber/spec/ber doc/ber.png
# The datasheet, generated (measure/datasheet.py) from a sign-off run: RUN holds report.json,
# spec/values.csv and the benches' run folders, with the drawn cells' runs beside it; it
# links doc/ber.png (make ber) and the layout pictures. RUN_NAME names the run (default:
# report.json's time and the commit of RUN's project). It stops, naming what is missing,
# when the run lacks a figure, file or corner the datasheet needs; ALLOW_MISSING (model, pd,
# ber, nf_curve) writes such an item as not built yet instead, and says so in the
# datasheet's first line.
RUN ?= build/signoff/autir
RUN_NAME ?=
ALLOW_MISSING ?=
datasheet:
	$(PYTHON) measure/datasheet.py $(RUN) --out doc $(if $(RUN_NAME),--run-name "$(RUN_NAME)") $(foreach item,$(ALLOW_MISSING),--allow-missing $(item))

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The rx bench's RF source is generated; its generator is committed beside it.
stimulus:
	$(PYTHON) benches/gen_rx_stimulus.py

# The controller through the OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2), from scratch;
# the sign-off runs the same script as its command bench 'flow'. build/flow/ is never committed.
FLOW_NETLIST := build/flow/results/ihp-sg13g2/autir_cal/base/6_final.v

flow:
	bash flow/run_flow.sh

# The committed transistor netlist of the controller (generated; its generator beside it).
logic-spice: flow
	$(PYTHON) flow/netlist_to_spice.py $(FLOW_NETLIST) spice/autir_cal_cells.spice

# The routed layout as a cell (signoff/autir_cal.toml), on a flow run of its own into
# build/flow_layout/ (so that it can run beside the sign-off, whose flow bench empties
# build/flow/): that run's netlist must convert to the committed spice/autir_cal_cells.spice
# (the same check as the flow bench's row logic_spice_current), so the layout checked is the
# controller that pd and logic_power simulate. Its schematic is that netlist named as the
# layout (netlist_to_spice.py --layout); Magic's extraction (signoff extract, with the
# configuration's extracted entry emptied) with its coupling capacitance grounded
# (flow/ground_coupling.py) is the netlist that its bench simulates. All written afresh each
# time into build/ (never committed).
LAYOUT_FLOW := build/flow_layout
LAYOUT_NETLIST := $(LAYOUT_FLOW)/results/ihp-sg13g2/autir_cal/base/6_final.v
LOGIC_LAYOUT_SCHEMATIC := build/logic_layout/autir_cal.spice
LAYOUT_JOBS ?= 2

logic-layout:
	FLOW_WORK=$(LAYOUT_FLOW) bash flow/run_flow.sh > $(LAYOUT_FLOW).log 2>&1 || { tail -n 40 $(LAYOUT_FLOW).log; exit 1; }
	@mkdir -p $(dir $(LOGIC_LAYOUT_SCHEMATIC))
	$(PYTHON) flow/netlist_to_spice.py $(LAYOUT_NETLIST) build/logic_layout/autir_cal_cells.spice
	cmp build/logic_layout/autir_cal_cells.spice spice/autir_cal_cells.spice
	$(PYTHON) flow/netlist_to_spice.py --layout $(LAYOUT_NETLIST) $(LOGIC_LAYOUT_SCHEMATIC)
	rm -f build/extracted/autir_cal.spice build/extracted/autir_cal.grounded.spice
	signoff extract signoff/autir_cal.toml -D extracted= autir_cal
	$(PYTHON) flow/ground_coupling.py build/extracted/autir_cal.spice build/extracted/autir_cal.grounded.spice
	signoff run signoff/autir_cal.toml -j $(LAYOUT_JOBS)
