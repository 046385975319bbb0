# ravspread routed logic power at TT

# read the cells, the routed netlist and its parasitics
suppress_msg 1212
foreach library [split $env(POWER_LIBERTY)] {
  read_liberty $library
}
read_verilog $env(POWER_NETLIST)
link_design ravspread_logic
read_spef $env(POWER_SPEF)

# clocks as in the loop
# The kit's Liberty times are in ps, so the commands are set to ns first.
set_cmd_units -time ns
set period $env(POWER_PERIOD_NS)
create_clock -name ref -period $period [get_ports ref_clk]
create_clock -name fb -period $period [get_ports fb_clk]
set_clock_groups -asynchronous -group ref -group fb
set_propagated_clock [all_clocks]
report_clock_properties

# index the registers by the signal that they hold
# A register's output net is usually renamed in the flow's netlist, so a
# counted signal that names no net is looked for as a register's name.
set registers [dict create]
foreach cell [get_cells -quiet *] {
  if {[regexp {^(.+)\$_[A-Z]*DFF[A-Z0-9_]*$} [get_full_name $cell] -> signal]} {
    dict lappend registers $signal $cell
  }
}

# counted toggles, one net or register at a time
set named 0
set annotated 0
set through_registers 0
proc power_activity {name activity duty} {
  global named annotated through_registers registers
  incr named
  set pins [get_pins -quiet -of_objects [get_nets -quiet $name]]
  if {[llength $pins] > 0} {
    set_power_activity -pins $pins -activity $activity -duty $duty -clock ref
    incr annotated
    return
  }
  if {![dict exists $registers $name]} {
    return
  }
  foreach cell [dict get $registers $name] {
    foreach pin [get_pins -quiet -of_objects $cell -filter "direction == output"] {
      set held [expr {[get_property $pin lib_pin_name] eq "QN" ? 1.0 - $duty : $duty}]
      set loads [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin]]
      set_power_activity -pins $loads -activity $activity -duty $held -clock ref
    }
  }
  incr annotated
  incr through_registers
}
source $env(POWER_ACTIVITY)
puts "power: $annotated of $named nets annotated"
puts "power: $through_registers of them through the outputs of registers"

report_power -digits 6
