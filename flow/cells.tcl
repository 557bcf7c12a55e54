# the logic's cells and their area in the routed design, fill cells aside
read_db $::env(ODB)
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts "logic cells $cells area [format %.1f $area] core [format %.1f $core_area]"

# The flow's own netlist leaves out the antenna diodes, whose pins the parasitics name.
write_verilog $::env(NETLIST)
