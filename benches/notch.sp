* warpnotch running-loop notch transient at -6 dBFS

.include spice/warpnotch.spice

* The tone sits on bin 1025 of the 4096 kept bits, 98 kHz above fs/4, so that its
* Hann main lobe leaves eight bins of noise in the 1 MHz channel.
.param capcode=12 qcode=8 keep=4096 vin_cm=0.72 vin_pk=0.1
.param ftone={1025*400e6/4096}
.csparam keep={keep}

* Supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 50u

* Clock from 50 ohm, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

* Input tone from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} sin({vin_cm} {vin_pk/2} {ftone} 0 0 0)
vsn sinn 0 dc {vin_cm} sin({vin_cm} {-vin_pk/2} {ftone} 0 0 0)
rsp sinp inp 50
rsn sinn inn 50

* Codes and mode pins
.include benches/pins.inc

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f
.nodeset v(out)=1 v(xdut.qb)=0

.options method=gear reltol=1e-4

.control
set num_threads=1

* Save only the record's nodes to keep the long run's memory small
save clk out inp inn vdd

* Run 64 + keep clock cycles from the plain operating point, as the modulator bench does
let stop = 2.5e-9 * (65 + keep)
tran 20p $&stop 0 20p

* Write the record
linearize v(clk) v(out) v(inp) v(inn) v(vdd)
let clkv = v(clk)
let bitv = v(out)
let vinv = v(inp) - v(inn)
let supv = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata notch.dat clkv bitv vinv supv

.endc
.end
