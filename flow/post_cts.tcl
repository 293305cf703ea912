# POST_CTS_TCL of the controller's flow (flow/config.mk): after the tree is built, the
# registers that drive the outputs take the clock from a short branch of their own.
#
# Why: trim[5:0], cal, valid and dout must be valid 0.7 ns after CLK at the kit's slow corner
# (flow/constraint.sdc). The balanced tree that clock_tree_synthesis builds for the 26
# registers at the Liberty's fanout of 8 has two buffer levels, about 0.2 ns each at that
# corner, and clock-to-Q is about 0.3 ns: with the pin gate's own delay, an output register
# at the end of the tree is late (notes/flow-output-budget-clock-tree.md). So:
# - each output port's net is left to its register (or to the inverter of a register that
#   resets to 1): a buffer takes the search's own loads off it (trim is the search's state;
#   six gate loads more cost about 0.08 ns of clock-to-Q);
# - those registers move from the tree's leaves onto a branch from the clock port, two
#   inverters deep (an inverter at their centroid, then one a group of at most 8 registers):
#   about 0.15 ns less latency. They then clock earlier than the other registers; the paths
#   between the two groups have the whole 10 ns cycle for setup, and the timing repair below
#   and in the later stages covers hold;
# - they take the stronger of the kit's two sizes of their flip-flop, and a register that
#   resets to 1 drives its pin from its Q_N, with no inverter between (below).
# Then, as SKIP_CTS_REPAIR_TIMING = 1 leaves it to this script: timing repair with the
# propagated clock, and detailed placement.

set block [ord::get_db_block]
set db [ord::get_db]

# the instance whose output pin drives NET
proc autir_driver {net} {
  foreach it [$net getITerms] {
    if {[$it isOutputSignal]} { return [$it getInst] }
  }
  error "autir post_cts: net [$net getName] has no driving instance"
}

proc autir_is_register {inst} {
  return [expr {[[$inst getMaster] findMTerm CLK] ne "NULL"}]
}

# the port's net alone on each output register (or on its inverter)
set i 0
foreach port [get_ports -filter "direction == output"] {
  set net [get_nets [get_full_name $port]]
  set loads [get_pins -of_objects $net -filter "direction == input"]
  if {[llength $loads] >= 2} {
    insert_buffer -buffer_cell sg13g2_buf_1 -net $net -load_pins $loads \
      -buffer_name outsplit_$i -net_name outsplit_net_$i
    puts "autir post_cts: outsplit_$i takes [llength $loads] loads off [get_full_name $net]"
    incr i
  }
}

# A register that resets to 1 (cal, trim[5]) is mapped as an sg13g2_dfrbpq (reset to 0, Q
# only) that keeps the inverted value, with an inverter to the pin. It becomes the kit's
# sg13g2_dfrbp_2, whose Q_N drives the pin and whose Q keeps the register's other loads, and
# the inverter goes: Q_N is the slave latch's node through one inverter, where Q and the
# inverter were three. On transistors at slow_cold CAL then fell 0.689 ns after CLK, against
# 0.718 ns with the inverter (logic_power, 2026-12-21). sg13g2_dfrbp_2 is on the platform's
# don't-use list (which the flow's synthesis and repair follow): it is placed here by name,
# and kept from resizing; the router left no DRC violation with it (flow bench, 2026-12-21).
proc autir_qn_register {bt} {
  set block [ord::get_db_block]
  set port_net [$bt getNet]
  set inv [autir_driver $port_net]
  if {![string match sg13g2_inv_* [[$inv getMaster] getName]]} { return "" }
  set a_net [[$inv findITerm A] getNet]
  set reg [autir_driver $a_net]
  if {![string match sg13g2_dfrbpq_* [[$reg getMaster] getName]]} { return "" }
  set name [$reg getName]
  set nets {}
  foreach pin {CLK D RESET_B} {
    lappend nets $pin [[$reg findITerm $pin] getNet]
  }
  lassign [$reg getLocation] x y
  foreach it [$inv getITerms] { $it disconnect }
  odb::dbInst_destroy $inv
  foreach it [$reg getITerms] { $it disconnect }
  odb::dbInst_destroy $reg
  set new [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_dfrbp_2] $name]
  foreach {pin net} $nets { [$new findITerm $pin] connect $net }
  [$new findITerm Q_N] connect $port_net
  # Q keeps the register's other loads, if any are left without the inverter
  if {[llength [$a_net getITerms]] > 0} {
    [$new findITerm Q] connect $a_net
  } else {
    odb::dbNet_destroy $a_net
  }
  $new setLocation $x $y
  $new setPlacementStatus PLACED
  puts "autir post_cts: $name is an sg13g2_dfrbp_2, its Q_N on [$bt getName]"
  return $new
}

# the registers behind the output ports
set regs {}
set qn_regs {}
foreach bt [$block getBTerms] {
  if {[$bt getIoType] ne "OUTPUT"} continue
  set inst [autir_driver [$bt getNet]]
  if {![autir_is_register $inst]} {
    set qn [autir_qn_register $bt]
    if {$qn ne ""} {
      lappend qn_regs $qn
      set inst $qn
    }
  }
  if {![autir_is_register $inst]} {
    # one inverter or buffer between a register and the port, no more
    set ins {}
    foreach it [$inst getITerms] {
      if {[$it isInputSignal]} { lappend ins $it }
    }
    if {[llength $ins] != 1} {
      error "autir post_cts: output [$bt getName] is driven by [$inst getName], neither a register nor an inverter"
    }
    set inst [autir_driver [[lindex $ins 0] getNet]]
    if {![autir_is_register $inst]} {
      error "autir post_cts: output [$bt getName] has no register within one inverter"
    }
  }
  if {[lsearch -exact $regs $inst] < 0} { lappend regs $inst }
}
puts "autir post_cts: [llength $regs] output registers: [join [lmap r $regs {$r getName}] { }]"

# The branch: clk -> one inverter -> one inverter a group of at most 8 registers (the
# Liberty's fanout limit) -> the registers' clock pins. Two inverters keep the clock's sense
# and cost about half of two buffers (a kit buffer is two inverters). Both are inv_4: a
# second stage of inv_8 loads the first with twice the gate and was 0.02 ns slower at the
# slow corner (OpenSTA on the routed block, 2026-12-21).
set clk_bt [$block findBTerm clk]
set clk_net [$clk_bt getNet]
proc autir_cell {name master net_in net_out x y} {
  set block [ord::get_db_block]
  set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
  [$inst findITerm A] connect $net_in
  [$inst findITerm Y] connect $net_out
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  return $inst
}
# the first inverter at the output registers' centroid, the second at each group's
set cx 0
set cy 0
foreach reg $regs {
  lassign [$reg getLocation] x y
  incr cx $x
  incr cy $y
}
set cx [expr {$cx / [llength $regs]}]
set cy [expr {$cy / [llength $regs]}]
set mid_net [odb::dbNet_create $block clknet_out_mid]
$mid_net setSigType CLOCK
autir_cell clkinv_out sg13g2_inv_4 $clk_net $mid_net $cx $cy

set sorted [lsort -command {apply {{a b} {
  expr {[lindex [$a getLocation] 0] - [lindex [$b getLocation] 0]}
}}} $regs]
set ngroups [expr {([llength $sorted] + 7) / 8}]
set per [expr {([llength $sorted] + $ngroups - 1) / $ngroups}]
for {set g 0} {$g < $ngroups} {incr g} {
  set group [lrange $sorted [expr {$g * $per}] [expr {($g + 1) * $per - 1}]]
  set net [odb::dbNet_create $block clknet_out_$g]
  $net setSigType CLOCK
  set sx 0
  set sy 0
  foreach reg $group {
    set it [$reg findITerm CLK]
    $it disconnect
    $it connect $net
    lassign [$reg getLocation] x y
    incr sx $x
    incr sy $y
  }
  set n [llength $group]
  autir_cell clkinv_out_$g sg13g2_inv_4 $mid_net $net [expr {$sx / $n}] [expr {$sy / $n}]
  puts "autir post_cts: clkinv_out_$g drives [join [lmap r $group {$r getName}] { }]"
}
# the output registers at the stronger of the kit's two sizes of this flop
foreach reg $regs {
  if {[[$reg getMaster] getName] eq "sg13g2_dfrbpq_1"} {
    replace_cell [get_cells [$reg getName]] sg13g2_dfrbpq_2
  }
}
foreach reg $qn_regs {
  set_dont_touch [get_cells [$reg getName]]
}
global_connect

detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
report_clock_latency
report_checks -path_delay max -to [all_outputs] -format end -group_path_count 9
