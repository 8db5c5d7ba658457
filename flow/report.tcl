# one corner of the routed design: slack, derate, antennas, or power at typical
set results $::env(PLL_RESULTS)
set corner $::env(PLL_CORNER)

read_liberty $::env(PLL_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(PLL_SDC)
set_propagated_clock [all_clocks]

# the sdc's set_load is timed wrongly until the parasitics are read again
read_spef $results/6_final.spef

puts "corner $corner"
set block [ord::get_db_block]
set die [$block getDieArea]
puts [format "die_um %.2f %.2f" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

set cells 0
set clock_cells [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller]} { incr cells }
  if {[string match clkbuf_* [$inst getName]] || [string match clkload* [$inst getName]]} {
    dict incr clock_cells [$master getName]
  }
}
puts "cells $cells"
puts "flipflops [llength [all_registers -edge_triggered]]"
dict for {name count} $clock_cells {
  puts "clock_cells $name $count"
}
report_design_area

if {$corner eq "typical"} {
  set_power_activity -input -activity $::env(PLL_ACTIVITY)
  puts "power default"
  report_power -digits 6

  # activity of the gate-level run in TRACK
  if {[info exists ::env(PLL_VCD)]} {
    read_vcd -scope $::env(PLL_VCD_SCOPE) $::env(PLL_VCD)
    set outputs [get_pins -of_objects [all_registers] -filter "direction == output"]
    set annotated 0
    foreach pin $outputs {
      if {[lindex [get_property $pin activity] 2] eq "vcd"} { incr annotated }
    }
    puts "vcd_registers $annotated [llength $outputs]"
    puts "power activity"
    report_power -digits 6
    report_power -instances [get_cells *] -digits 6 > $::env(PLL_INSTANCES)
  }
  exit
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# derate as timed: a register endpoint's arrival with the sdc's derates against the same without them
proc endpoint_arrival {side} {
  set path_end [lindex [find_timing_paths -path_delay $side -group_path_count 1 \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
  set pin [$path_end pin]
  set arrivals {}
  foreach edge {rise fall} {
    set value [get_property $pin arrival_${side}_$edge]
    if {[string is double -strict $value]} { lappend arrivals $value }
  }
  return [list $pin [tcl::mathfunc::$side {*}$arrivals]]
}
lassign [endpoint_arrival max] late_pin late_derated
lassign [endpoint_arrival min] early_pin early_derated
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set late_plain [tcl::mathfunc::max [get_property $late_pin arrival_max_rise] [get_property $late_pin arrival_max_fall]]
set early_plain [tcl::mathfunc::min [get_property $early_pin arrival_min_rise] [get_property $early_pin arrival_min_fall]]
puts [format "derate late %.4f early %.4f at %s and %s" \
  [expr {$late_derated / $late_plain}] [expr {$early_derated / $early_plain}] \
  [get_full_name $late_pin] [get_full_name $early_pin]]

if {$::env(PLL_ANTENNAS)} {
  check_antennas -verbose
}
