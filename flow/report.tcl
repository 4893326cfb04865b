# Routed timing at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_spef $::env(SPEF_FILE)

# Read the constraints with the built tree
set ::clock_tree_built 1
read_sdc $::env(TESTCTL_SDC)

# Apply the derate here too, so that the figures never rest on the SDC keeping it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Refuse a driven net without parasitics. The tree's dummy loads drive no net, so they pass
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set listed 0
foreach line [split $annotation \n] {
  if {[regexp {^Found (\d+) } $line -> count]} { set listed [expr {$count > 0}]; continue }
  if {!$listed || [string trim $line] eq ""} continue
  set pin [get_pins -quiet [string trim $line]]
  if {$pin eq "" || [$pin net] ne "NULL"} {
    error "net of [string trim $line] has no parasitics"
  }
}

# Refuse untimed endpoints and other constraint gaps
sta::redirect_string_begin
check_setup -verbose
set gaps [string trim [sta::redirect_string_end]]
if {$gaps ne ""} { error "check_setup: $gaps" }

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 3
report_clock_skew -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Write the figures for the run script
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} { error "no constrained path to judge (slack $slack)" }
}
set figures [open $::env(FIGURES_FILE) w]
puts $figures "setup $setup"
puts $figures "hold $hold"
puts $figures "slew [sta::max_slew_violation_count]"
puts $figures "capacitance [sta::max_capacitance_violation_count]"
puts $figures "fanout [sta::max_fanout_violation_count]"
close $figures
