# Checks and extraction of the routed block

read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]

# Count the cells, leaving out fill
set cells 0
set registers 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} continue
  incr cells
  if {[$master isSequential]} { incr registers }
}
set die [$block getDieArea]
set micron [$block getDefUnits]
set width [expr {([$die xMax] - [$die xMin]) / double($micron)}]
set height [expr {([$die yMax] - [$die yMin]) / double($micron)}]

# Check the routed and filled layout with the router's own rules
drt::check_drc -output_file $::env(DRC_REPORT) -marker_name final
set category [$block findMarkerCategory final]
if {$category eq "NULL"} { error "check_drc left no marker category" }
set markers [$category getMarkerCount]
set antennas [check_antennas -report_file $::env(ANTENNA_REPORT)]

# Extract with the platform's OpenRCX rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)

# Write the results for the run script
set results [open $::env(RESULTS_FILE) w]
puts $results "cells $cells"
puts $results "registers $registers"
puts $results "width $width"
puts $results "height $height"
puts $results "drc $markers"
puts $results "antennas $antennas"
close $results
