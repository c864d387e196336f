# The library has no buffer and one size of each cell, so the flow's repair and
# clock tree steps have nothing to work with, and they stop on RSZ-0022 and RSZ-0110
# when they find no buffer. Each is replaced, so that the netlist stays as written.
# tree4 has only a virtual clock, so no clock net is left unbuffered.
proc repair_timing_helper { args } {
  puts "tree4: repair_timing skipped, the netlist is final"
}

proc repair_design_helper { } {
  puts "tree4: repair_design skipped, the netlist is final"
}

proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      error "tree4: clock [get_name $clock] has a source, and its net would need a clock tree"
    }
  }
  puts "tree4: clock_tree_synthesis skipped, no clock net"
}
