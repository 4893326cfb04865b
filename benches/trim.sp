* warpnotch resonator trim by .ac

.include spice/resonator.spice
.include spice/core.spice
.include spice/warpnotch.spice

.param capcode=15 qcode=16 vin_cm=0.72 vin_pk=0.1

* Supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 50u

* Clock held low, the latch holds its state
vclk clksrc 0 dc 0
rclk clksrc clk 50

* AC input from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} ac 0.5
vsn sinn 0 dc {vin_cm} ac -0.5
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
* Centre and Q at the chosen codes
reset
ac lin 2001 90e6 110e6
let hb = v(xdut.bp) - v(xdut.bn)
let mag = abs(hb)
let phs = cph(hb) - cph(hb)[0]
let qrise = 0
meas ac f0 max_at mag
meas ac qrise when phs=1.5707963 rise=1
meas ac qpk max mag
let qlvl = qpk / sqrt(2)
meas ac f1 when mag=qlvl rise=1
meas ac f2 when mag=qlvl fall=last
let q_loaded = sqrt(f1 * f2) / (f2 - f1)
let f0_error_pct = (f0 / 100e6 - 1) * 100
if qrise > 0
  echo "error: the chosen codes give a growing tank"
  let q_loaded = 0
end
echo "f0_error_pct = $&f0_error_pct"
echo "q_loaded = $&q_loaded"
.endc
.end
