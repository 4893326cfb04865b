* testctl co-simulation

* Pass vvp as the path of the compiled model with its extension. A missing file
* only prints a warning and leaves every output at 0 V, so the deck must check that
* kick rises.
* Icarus runs once per ngspice process. Any analysis run on this circuit before or
* after its transient finds the model used up (outputs stuck at 0, or a hang), so
* run .op and .ac on a separate circuit without this block.
* Outputs swing from ground to vhigh, and vdd and vss are not used inside, so vss
* must be at 0 V and vhigh must match the supply.
.subckt testctl_cosim clk rst_n start bit c0 c1 c2 c3 c4 c5 c6 c7 c8 done kick vdd vss
+ vhigh=1.2 vvp="build/testctl.vvp"

* Bridges and model
.model testctl_in adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=1p fall_delay=1p
.model testctl_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=10p t_fall=10p
.model testctl_logic d_cosim simulation="ivlng" sim_args=[vvp] delay=10p

* Sample inputs
ain [clk rst_n start bit] [dclk drst_n dstart dbit] testctl_in

* Run testctl, count MSB first
alogic [dclk drst_n dstart dbit] [d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone dkick] testctl_logic

* Drive outputs
aout [d0 d1 d2 d3 d4 d5 d6 d7 d8 ddone dkick] [c0 c1 c2 c3 c4 c5 c6 c7 c8 done kick]
+ testctl_out

.ends testctl_cosim
