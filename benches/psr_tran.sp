* warpnotch running-loop supply rejection transient

.include spice/warpnotch.spice

* Both tones sit on exact bins of the 2048 kept bits (bin 512 is 100 MHz). The ripple on
* bin 509 is odd, so its phase against the clock steps through every value in the record.
* It is neither the mirror image of the signal on bin 517 about fs/4 nor that signal's
* folded third harmonic (bin 497). The ripple takes the whole 100 mV budget as its peak,
* so the supply dips to 0.98 V at the 1.08 V corners.
.param capcode=15 qcode=16 vin_cm=0.72 vin_pk=0.05 vrip=0.1
.param kept=2048 sigbin=517 ripbin=509
.param fsig={sigbin*400e6/kept} frip={ripbin*400e6/kept}

* Rippled supply and bias current
vdd vdd 0 dc {vdd} sin({vdd} {vrip} {frip} 0 0 0)
iib vdd ibias 50u

* Clock from 50 ohm, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

* Input tone at -12 dBFS from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {vin_pk/2} {fsig} 0 0 0)
vsn sinn 0 dc {vin_cm} ac -0.5 sin({vin_cm} {-vin_pk/2} {fsig} 0 0 0)
rsp sinp inp 50
rsn sinn inn 50

* Codes and mode pins
.include benches/pins.inc

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f
.nodeset v(out)=1 v(xdut.qb)=0

* Search the codes from the plain operating point, as the modulator bench does, because
* codes found in a valid held state put the running loop near oscillation at ss_hot.
.control
set plainop
.endc

.options method=gear reltol=1e-4
.include benches/search.inc

.control

* Save only the record's nodes to keep the long run's memory small
reset
save clk out inp inn vdd

* Run 64 + 2048 clock cycles
tran 20p 5285n 0 20p

* Write the record
linearize v(clk) v(out) v(inp) v(inn) v(vdd)
let clkv = v(clk)
let bitv = v(out)
let vinv = v(inp) - v(inn)
let supv = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psr_tran.dat clkv bitv vinv supv

.endc
.end
