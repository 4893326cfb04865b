# testctl constraints

# Clock the counter with the 400 MHz sampling clock
create_clock -name clk -period 2.5 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate every cell and net delay by 5 % both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Set port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports {count[*] done}]
set_load 0.02 [get_ports kick]

# Count port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Set tester or controller inputs, launched from registers on clk
set_input_delay {*}$outside -max 1.0 [get_ports {start rst_n}]  ;# 40 % of the period for the launching register and the route
set_input_delay {*}$outside -min 0.1 [get_ports {start rst_n}]  ;# fastest clock to output of the launching register

# Set the comparator's retiming flip-flop output
set_input_delay {*}$outside -max 0.6 [get_ports bitstream]  ;# 0.25 ns clock to output, 0.35 ns for its clock buffer's skew and the wire
set_input_delay {*}$outside -min 0.05 [get_ports bitstream] ;# 0.10 ns clock to output less 0.05 ns of skew

# Set controller outputs
set_output_delay {*}$outside -max 1.0 [get_ports {count[*] done}]  ;# the controller's setup and the route
set_output_delay {*}$outside -min -0.1 [get_ports {count[*] done}] ;# the controller's hold and skew, 0.1 ns after the edge

# Set the kick to the DAC drive, which has no register
set_output_delay {*}$outside -max 1.25 [get_ports kick] ;# half a period, so the one-clock pulse stays within its own clock
set_output_delay {*}$outside -min 0.0 [get_ports kick]  ;# no hold needed at a level input

# Leave reset assertion untimed, because it clears every register at once whatever the clock.
# Release stays timed by the recovery and removal checks
set_false_path -fall_from [get_ports rst_n]
