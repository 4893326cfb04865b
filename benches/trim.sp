* warpnotch resonator trim by .ac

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
.include benches/state.inc

.options method=gear reltol=1e-4
.include benches/search.inc

.include benches/tank.inc
.end
