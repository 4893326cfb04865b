* warpnotch supply rejection at 100 MHz

.include spice/resonator.spice
.include spice/core.spice
.include spice/warpnotch.spice

.param capcode=16 qcode=22 vin_cm=0.72 ain=1 asup=0

* Supply and bias current
vdd vdd 0 dc {vdd} ac {asup}
iib vdd ibias 50u

* Clock held low; the latch and the DAC drivers hold one state
vclk clksrc 0 dc 0
rclk clksrc clk 50

* AC input from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} ac {0.5*ain}
vsn sinn 0 dc {vin_cm} ac {-0.5*ain}
rsp sinp inp 50
rsn sinn inn 50

* Codes and mode pins
.include benches/pins.inc

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f
.nodeset v(out)=1 v(xdut.qb)=0

.options method=gear reltol=1e-4
.include benches/search.inc

.control
let gin = 0

* Input and supply transfers to node B at 100 MHz
reset
ac lin 1 100e6 100e6
let hin = abs(v(xdut.bp) - v(xdut.bn))
let const.gin = hin
setplot const
alterparam ain = 0
alterparam asup = 1
reset
ac lin 1 100e6 100e6
let hsup = abs(v(xdut.bp) - v(xdut.bn))
let psr_db = 20 * log10(const.gin / hsup)
echo "psr_db = $&psr_db"
.endc
.end
