# PRE_FLOORPLAN_TCL of the sel_weave block: freeze every instance of ours (master name
# sw_*) and the three-state output nets (SEL_WEAVE_BUS_NETS), so that the resizer
# neither resizes nor swaps them (a sw_mux2 is functionally a sg13g2_mux2) and never
# buffers a three-state net.  dont_touch is stored in the ODB and holds to the end.
#
# OpenROAD skips dont_touch instances in global_connect (ODB-0383), which the platform's
# pdn.tcl runs later: their VDD/VSS would stay unconnected in the netlist (and in the CDL
# written for LVS).  So the supply pins are connected here first, with the platform's rule.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set n 0
foreach inst [get_cells *] {
  set master [get_property $inst ref_name]
  if { [string match "sw_*" $master] } {
    set_dont_touch $inst
    incr n
  }
}
puts "sel_weave: dont_touch on $n instance(s) of ours"
if { [info exists ::env(SEL_WEAVE_BUS_NETS)] && $::env(SEL_WEAVE_BUS_NETS) ne "" } {
  foreach net $::env(SEL_WEAVE_BUS_NETS) {
    set_dont_touch [get_nets $net]
  }
  puts "sel_weave: dont_touch on bus net(s) $::env(SEL_WEAVE_BUS_NETS)"
}
