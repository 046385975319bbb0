# ravspread routed netlist and parasitics
# Run by run.py in openroad, with ROUTED_DB, PARASITICS (extract, global_routing or placement), RCX_RULES or
# SET_RC, LIBERTY, NETLIST_OUT and SPEF_OUT set.

foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_db $::env(ROUTED_DB)
set block [ord::get_db_block]

# count the logic's cells and their area
# Cells with no Liberty view (taps, fillers) are physical only and leave the netlist.
set physical {}
set cells 0
set cell_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[get_lib_cells -quiet */[$master getName]] eq ""} {
    if {[$master getName] ni $physical} { lappend physical [$master getName] }
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unit [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die [$block getDieArea]
puts [format "extract: cells %d" $cells]
puts [format "extract: cell_area_um2 %.2f" [expr {$cell_area / $unit / $unit}]]
puts [format "extract: core_area_um2 %.2f" [expr {[$core dx] * [$core dy] / $unit / $unit}]]
puts [format "extract: die_um %.3f %.3f" [expr {[$die dx] / $unit}] [expr {[$die dy] / $unit}]]

# extract, or estimate from the global routes or the placement, and write
if {$::env(PARASITICS) eq "extract"} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $::env(SPEF_OUT)
} elseif {$::env(PARASITICS) in {global_routing placement}} {
  source $::env(SET_RC)
  estimate_parasitics -$::env(PARASITICS) -spef_file $::env(SPEF_OUT)
} else {
  error "extract: no parasitics of kind $::env(PARASITICS)"
}
write_verilog -remove_cells $physical $::env(NETLIST_OUT)
puts "extract: done"
