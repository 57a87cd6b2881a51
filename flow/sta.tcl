# OpenSTA sign-off of the routed sel_weave block at one corner.
# Environment: SW_LIBS (Liberty files, kit first), SW_NETLIST, SW_TOP, SW_SDC, SW_SPEF
# (may be empty), SW_OURS (instance names of our cells).  Prints SW_* result lines that
# sel_weave.flow.checks parses.
foreach lib $::env(SW_LIBS) {
  read_liberty $lib
}
read_verilog $::env(SW_NETLIST)
link_design $::env(SW_TOP)
read_sdc $::env(SW_SDC)
# The netlist is routed with its clock tree: clock arrival through the tree (as in ORFS's
# 6_final.sdc), not ideal.
set_propagated_clock [all_clocks]
if { $::env(SW_SPEF) ne "" } {
  read_spef $::env(SW_SPEF)
  puts "SW_SPEF read $::env(SW_SPEF)"
}

# Instances whose master has no Liberty cell (black boxes after link).
set unlinked {}
foreach inst [get_cells *] {
  if { [get_property $inst is_hierarchical] } { continue }
  set lc [get_lib_cells -quiet -of_objects $inst]
  if { $lc eq "" } {
    lappend unlinked "[get_full_name $inst]([get_property $inst ref_name])"
  }
}
puts "SW_UNLINKED [llength $unlinked] $unlinked"

# Each of our instances: its master and library, and the worst setup slack of a path
# through each of its signal pins ("-" where no timed path goes through a pin).
foreach name $::env(SW_OURS) {
  set inst [get_cells -quiet $name]
  if { $inst eq "" } {
    puts "SW_OURS $name MISSING - - -"
    continue
  }
  set ref [get_property $inst ref_name]
  set lib [get_name [get_property [get_lib_cells -quiet -of_objects $inst] library]]
  set worst "-"
  set untimed {}
  foreach pin [get_pins -quiet -of_objects $inst] {
    set pname [get_property $pin lib_pin_name]
    if { $pname eq "VDD" || $pname eq "VSS" } { continue }
    set path [find_timing_paths -through $pin -path_delay max]
    if { $path eq "" } {
      lappend untimed $pname
      continue
    }
    set slack [get_property [lindex $path 0] slack]
    if { $worst eq "-" || $slack < $worst } { set worst $slack }
  }
  if { $untimed ne {} } { set worst "-" }
  puts "SW_OURS $name $ref $lib $worst [expr {$untimed eq {} ? "-" : [join $untimed ,]}]"
}

if { $::env(SW_SPEF) ne "" } {
  report_parasitic_annotation -report_unannotated
}
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
# The worst slack to each design-rule limit (max transition / capacitance / fanout) and
# the limit at that pin.  (sta::max_fanout_violation_count crashes this OpenSTA 3.1.)
foreach check {max_slew max_capacitance max_fanout} {
  puts "SW_LIMIT $check [sta::${check}_check_slack] [sta::${check}_check_limit]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_units
