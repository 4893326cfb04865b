#!/usr/bin/env tclsh
# testctl bench and reset test

set out build/logic
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
}
set out [file normalize $out]
set pdk /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk $env(PDK_ROOT)
}
set cells $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_models [list $cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v]
set bench_sources [list benches/testctl_tb.sv model/warpnotch_model.sv rtl/testctl.sv]
set verilator_flags [list --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 1 --top-module testctl_tb]
set shown_failures 40

proc say {text} {
    puts "logic: $text"
    flush stdout
}

proc stop {text} {
    puts stderr "logic: error: $text"
    exit 1
}

# Run a tool with its output in a log, and stop on a non-zero exit
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {stop "[file tail [lindex $args 0]] exited with status [lindex $code 2], see $log"}
            CHILDKILLED {stop "[file tail [lindex $args 0]] was killed by [lindex $code 2], see $log"}
            default {stop "[file tail [lindex $args 0]] could not run: $message"}
        }
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the one line NAME = N of a log
proc figure {log name} {
    set found [regexp -all -inline -line "^$name = (\[0-9\]+)\$" [read_text $log]]
    if {[llength $found] != 2} {
        stop "no single '$name = N' line in $log"
    }
    return [lindex $found 1]
}

# Check tools and inputs
foreach tool {python3 verilator iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on the PATH"
    }
}
foreach path [concat $bench_sources benches/testctl_reset_tb.sv model/ideal_tank.py $liberty $cell_models] {
    if {![file isfile $path]} {
        stop "missing $path"
    }
}
file mkdir $out
say "building in $out"

# Write the ideal tank
set tank $out/ideal_tank.txt
say "writing the ideal tank for the model"
run $out/ideal_tank.log python3 model/ideal_tank.py $tank

# Build and run the bench around the model
say "building testctl_tb with Verilator"
file delete -force $out/testctl_tb
run $out/verilator.log verilator {*}$verilator_flags --Mdir $out/testctl_tb -o testctl_tb {*}$bench_sources
say "running testctl_tb"
set log $out/testctl_tb.log
run $log $out/testctl_tb/testctl_tb +params=$tank
set failures [figure $log failures]
set shown 0
foreach line [split [read_text $log] \n] {
    if {![string match "testctl_tb: *" $line]} {
        continue
    }
    if {[regexp {^testctl_tb: [0-9.]+ ns: } $line]} {
        incr shown
        if {$shown > $shown_failures} {
            continue
        }
    }
    puts $line
}
if {$shown > $shown_failures} {
    say "[expr {$shown - $shown_failures}] more failures in $log"
}
say "testctl_tb: $failures mismatched checks"

# Run the reset test on the RTL
say "reset test on the RTL with Icarus"
run $out/reset_rtl_compile.log iverilog -g2012 -o $out/reset_rtl.vvp benches/testctl_reset_tb.sv rtl/testctl.sv
run $out/reset_rtl.log vvp -n $out/reset_rtl.vvp +label=rtl
set unknown_rtl [figure $out/reset_rtl.log unknown_after_reset]
say "RTL: $unknown_rtl unknown output samples after reset"

# Synthesise the RTL onto sg13g2_stdcell
say "synthesising testctl onto sg13g2_stdcell with Yosys"
set netlist $out/testctl_gates.v
set script [open $out/synth.ys w]
puts $script "read_verilog -sv [file normalize rtl/testctl.sv]"
puts $script "synth -top testctl -flatten"
puts $script "dfflibmap -liberty $liberty"
puts $script "abc -liberty $liberty"
puts $script "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
puts $script "opt_clean -purge"
puts $script "stat"
puts $script "write_verilog -noattr -noexpr $netlist"
close $script
run $out/yosys.log yosys -s $out/synth.ys
if {[regexp {\\?\$_[A-Za-z0-9_]+_ } [read_text $netlist] cell]} {
    stop "the netlist holds an unmapped cell ($cell), see $out/yosys.log"
}

# Run the reset test on the netlist with the kit's cell models
say "reset test on the netlist with Icarus and the kit's cell models"
run $out/reset_gates_compile.log iverilog -g2012 -o $out/reset_gates.vvp benches/testctl_reset_tb.sv $netlist {*}$cell_models
set notes [regexp -all -line {sorry: ifnone with an edge-sensitive path} [read_text $out/reset_gates_compile.log]]
if {$notes > 0} {
    say "Icarus left out $notes edge-sensitive ifnone delay paths of the cell models (zero delays, see the compile log)"
}
run $out/reset_gates.log vvp -n $out/reset_gates.vvp +label=gates
set unknown_gates [figure $out/reset_gates.log unknown_after_reset]
say "netlist: $unknown_gates unknown output samples after reset"

puts "failures = $failures"
puts "unknown_after_reset = [expr {$unknown_rtl + $unknown_gates}]"
