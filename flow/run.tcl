# testctl through the OpenROAD flow

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]

proc say {text} {
  puts "flow: $text"
  flush stdout
}

proc quit {text} {
  puts stderr "flow: error: $text"
  exit 1
}

# Show the end of a failed tool's log
proc tail_of {log} {
  if {[catch {open $log} channel]} { return "(no log at $log)" }
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  return [join [lrange $lines end-19 end] \n]
}

# Round down to the picosecond, so that a small miss never prints as zero
proc ns {value} {
  return [format %.3f [expr {floor($value * 1000) / 1000}]]
}

# Read a file of name and number lines into a dict
proc read_results {path names} {
  if {[catch {open $path} channel]} { error "cannot read $path" }
  set text [read $channel]
  close $channel
  set found {}
  foreach line [split $text \n] {
    if {[regexp {^(\w+) (\S+)$} $line -> name value]} { dict set found $name $value }
  }
  foreach name $names {
    if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
      error "$path has no number for $name"
    }
  }
  return $found
}

# Run one tool with its output in a log, and stop on failure
proc run_logged {label log args} {
  set started [clock milliseconds]
  if {[catch {exec {*}$args >& $log} message]} {
    puts stderr [tail_of $log]
    quit "$label failed ($message); log in $log"
  }
  say [format "%s done in %.0f s" $label [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Check the tools and the kit
foreach tool {make openroad yosys} {
  if {[auto_execok $tool] eq ""} { quit "$tool is not on PATH" }
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
  quit "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set liberty_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set libraries [dict create \
  slow [file join $liberty_dir sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $liberty_dir sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner library} $libraries {
  if {![file readable $library]} { quit "no $corner Liberty at $library" }
}
set rcx_rules [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]
if {![file readable $rcx_rules]} { quit "no extraction rules at $rcx_rules" }

# Pick the run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run_dir [file normalize $env(SIGNOFF_DIR)]
} else {
  set run_dir [file join $root build flow]
}
file mkdir $run_dir
say "working in $run_dir"

# Clear the flow's own output of an earlier run, so that make starts from synthesis
foreach folder {logs objects reports results} {
  file delete -force [file join $run_dir $folder]
}

# Copy the sources beside the configuration
set sources [list [file join $root rtl testctl.sv]]
foreach name {config.mk testctl.sdc tracks.tcl fastroute.tcl post_cts.tcl extract.tcl report.tcl} {
  lappend sources [file join $flow_dir $name]
}
foreach source $sources {
  if {![file readable $source]} { quit "missing $source" }
  file copy -force $source $run_dir
}
cd $run_dir

# Keep Yosys's ABC off a long temporary path, where it can hang
set env(TMPDIR) /tmp

# Run the flow one stage at a time, through detailed routing and fill
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $run_dir config.mk]]
foreach {stage label} {synth synthesis floorplan floorplan place placement cts "clock tree" route routing} {
  say "$label running"
  run_logged $label [file join $run_dir make_$stage.log] {*}$make $stage
}

set design_dir [file join $run_dir results ihp-sg13g2 testctl base]
set routed_odb [file join $design_dir 5_route.odb]
if {![file exists $routed_odb]} { quit "routing left no $routed_odb" }

# Read the router's own count from its metrics
set metrics_file [file join $run_dir logs ihp-sg13g2 testctl base 5_2_route.json]
if {[catch {open $metrics_file} channel]} { quit "no router metrics at $metrics_file" }
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> router_count]} {
  quit "$metrics_file has no detailedroute__route__drc_errors"
}

# Check the routed layout and extract its parasitics
set env(ROUTED_ODB) $routed_odb
set env(RCX_RULES) $rcx_rules
set env(SPEF_FILE) [file join $run_dir testctl.spef]
set env(DRC_REPORT) [file join $run_dir final_drc.rpt]
set env(ANTENNA_REPORT) [file join $run_dir final_antennas.rpt]
set env(RESULTS_FILE) [file join $run_dir routed.txt]
file delete $env(RESULTS_FILE)
set openroad [list openroad -no_init -no_splash -exit -threads 1]
say "checks and extraction running"
run_logged "checks and extraction" [file join $run_dir extract.log] {*}$openroad [file join $run_dir extract.tcl]
if {[catch {read_results $env(RESULTS_FILE) {cells registers width height drc antennas}} routed]} {
  quit $routed
}
say [format "routed: %d cells (%d flip-flops) without fill, die %.2f by %.2f um" \
  [dict get $routed cells] [dict get $routed registers] [dict get $routed width] [dict get $routed height]]
say [format "routing: %d DRC violations left by the router, %d on the filled layout, %d antenna nets" \
  $router_count [dict get $routed drc] [dict get $routed antennas]]
set violations [expr {max($router_count, [dict get $routed drc]) + [dict get $routed antennas]}]

# Time each corner in its own session, with only its Liberty loaded
set env(TESTCTL_SDC) [file join $run_dir testctl.sdc]
set failed 0
set slacks {}
dict for {corner library} $libraries {
  set env(CORNER_LIB) $library
  set env(FIGURES_FILE) [file join $run_dir timing_$corner.txt]
  file delete $env(FIGURES_FILE)
  set log [file join $run_dir timing_$corner.log]
  say "$corner corner timing running"
  if {[catch {exec {*}$openroad [file join $run_dir report.tcl] >& $log} message]} {
    puts stderr [tail_of $log]
    puts stderr "flow: error: $corner corner timing failed ($message); log in $log"
    set failed 1
    continue
  }
  if {[catch {read_results $env(FIGURES_FILE) {setup hold slew capacitance fanout}} figures]} {
    puts stderr "flow: error: $figures"
    set failed 1
    continue
  }
  say "$corner corner: worst setup slack [ns [dict get $figures setup]] ns,\
    worst hold slack [ns [dict get $figures hold]] ns (report in $log)"
  say "$corner corner: [dict get $figures slew] slew, [dict get $figures capacitance] capacitance\
    and [dict get $figures fanout] fanout violations"
  dict set slacks $corner $figures
}

# Print the figures
puts "route_violations = $violations"
if {$failed} {
  quit "a corner could not be timed, so no slack is given"
}
set setup [tcl::mathfunc::min {*}[lmap corner {slow fast} {dict get $slacks $corner setup}]]
set hold [tcl::mathfunc::min {*}[lmap corner {slow fast} {dict get $slacks $corner hold}]]
puts "setup_slack_ns = [ns $setup]"
puts "hold_slack_ns = [ns $hold]"
