# OpenSTA on the routed controller at one of the kit's corners, that corner's Liberty loaded
# alone (flow/run_flow.sh runs it once a corner, each in a fresh openroad session).
# Reads the flow's final database and the parasitics that the flow extracted from the routed
# layout (OpenRCX with the platform's rules, 6_final.spef), then the committed SDC, with the
# clock propagated through the built tree and every delay derated by 5 % (late 1.05, early
# 0.95).
# Env: AUTIR_CORNER (slow, fast or typ), AUTIR_LIB, AUTIR_RESULTS (the flow's results folder),
# AUTIR_SDC, AUTIR_VCD (the gate-level run's activity, flow/tb_activity.sv). Prints the reports and then 'setup_slack_CORNER_ns = X',
# 'hold_slack_CORNER_ns = X', 'drv_violations_CORNER = N' (pins beyond the Liberty's or
# the SDC's slew, capacitance or fanout limits) and 'logic_power_lib_CORNER_mw = X' (OpenSTA's
# power report with that activity). A constraint that check_setup finds wrong
# (an unconstrained endpoint, an unclocked register, a combinational loop) or any Tcl error
# ends the session with a non-zero status.
set corner $::env(AUTIR_CORNER)
read_db $::env(AUTIR_RESULTS)/6_final.odb
read_liberty $::env(AUTIR_LIB)
read_sdc $::env(AUTIR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(AUTIR_RESULTS)/6_final.spef
# on-chip variation: every cell and wire delay, clock and data paths alike, 5 % late and 5 %
# early (the specification's slack rows)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The tree's dummy loads (clkload*, inverters that CTS adds to balance a leaf) drive no net,
# so they are the only drivers without parasitics.
report_parasitic_annotation -report_unannotated

sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set setup_msgs [sta::redirect_string_end]
if {[string trim $setup_msgs] ne ""} {
  puts $setup_msgs
  error "check_setup found constraint problems at the $corner corner"
}

sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [sta::redirect_string_end]
puts $drv
set drv_count 0
foreach line [split $drv "\n"] {
  if {[regexp {\(VIOLATED\)} $line]} { incr drv_count }
}

report_clock_latency
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
# each output's arrival after the CLK edge at the clock port (the 0.7 ns budget)
report_checks -path_delay max -to [all_outputs] -format end -group_path_count 9
# en's bound to the reset pins (set_max_delay)
report_checks -path_delay max -from [get_ports en] -format end -group_path_count 3

# power with the gate-level run's activity over rx's data part (flow/tb_activity.sv)
read_vcd -scope tb_activity/dut $::env(AUTIR_VCD)
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {unannotated\s+0\s*$} [string trim $annotation]]} {
  error "the activity file leaves pins unannotated at the $corner corner"
}
sta::redirect_string_begin
report_power -digits 6
set power [sta::redirect_string_end]
puts $power
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total_w]} {
  error "no Total line in the power report"
}

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
# worst_slack_cmd gives seconds
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
puts [format "drv_violations_%s = %d" $corner $drv_count]
puts [format "logic_power_lib_%s_mw = %.5f" $corner [expr {$total_w * 1e3}]]
