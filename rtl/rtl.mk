# Calibration controller: the compiled Icarus Verilog image that ngspice's d_cosim
# loads (spice/autir_cal_cosim.spice names it $ROOT/build/rtl/autir_cal.vvp; signoff
# copies it into each run folder, and fails a run when it is missing).
# Included by the project's Makefile; run from the project's root.
# Only the controller goes in: d_cosim maps the ports of the one top-level module.

RTL_VVP := build/rtl/autir_cal.vvp

.PHONY: rtl rtl-bench
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/autir_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# The controller's own bench (the sign-off command bench 'logic').
rtl-bench:
	bash rtl/run_logic.sh
