* warpnotch top level

.subckt warpnotch inp inn clk ibias cap0 cap1 cap2 cap3 cap4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4
+ test boost kick out vdd vss
xbias ibias vbn vbp vcm vcas vdd vss bias
xcore inp inn ap an bp bn ap an bp bn cap0 cap1 cap2 cap3 cap4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4
+ test vcm vbn vbp vcas vdd vss core

* Quantiser and retiming
xclk clk clki clkb vdd vss clkbuf
xpre bp bn prep pren boost vbn vdd vss preamp
xlat prep pren clki clkb out qb test boost vbn vdd vss latch

* Feedback, parked by test
xdac ap an bp bn out qb test kick vbn vcas vdd vss dac

* Estimated wire loads outside the drawn core
cwq out vss 15f
cwqb qb vss 15f
cwclk clki vss 10f
.ends warpnotch
