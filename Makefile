# AUTIR receiver macro: the project's commands. Run from the project's root.
#   make typ      the rx bench at typical (the whole receiver on transistors), its figures
#                 and docs/rx_typ.png (RFIN, sq_in, vip - vin, DOUT)
#   make corners  every bench at every corner, and the mismatch bench over its 30 seeds
#   make test     pytest, then signoff run (the sign-off, whose last line is the verdict),
#                 then the list of what is still open (signoff/pending)
# signoff (on PATH) is the project's sign-off tool; only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/autir.toml
CORNERS := typ,slow_cold,slow_hot,fast_hot
SIM_BENCHES := lna noise bbnoise cmp_block wake rx pd

include rtl/rtl.mk

.PHONY: typ corners test pytest signoff pending stimulus

typ: rtl
	signoff sim $(CONFIG) rx --corner typ
	$(PYTHON) measure/plot_rx.py build/signoff/autir.sim.rx/spec/rx/typ/rx_wave.txt docs/rx_typ.png

corners: rtl
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNERS)
	signoff sim $(CONFIG) mc --corner typ --samples 30
	signoff sim $(CONFIG) logic

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG) -j 8

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The rx bench's RF source is generated; its generator is committed beside it.
stimulus:
	$(PYTHON) benches/gen_rx_stimulus.py
