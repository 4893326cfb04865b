* warpnotch modulator transient at -6 dBFS

.include spice/warpnotch.spice

.param capcode=15 qcode=16 vin_cm=0.72 vin_pk=0.1

* Supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 50u

* Clock from 50 ohm, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

* Input tone from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {vin_pk/2} 100e6 0 0 0)
vsn sinn 0 dc {vin_cm} ac -0.5 sin({vin_cm} {-vin_pk/2} 100e6 0 0 0)
rsp sinp inp 50
rsn sinn inn 50

* Codes and mode pins
.include benches/pins.inc

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f
.nodeset v(out)=1 v(xdut.qb)=0

* Search the codes from the plain operating point, whose retiming outputs are not a
* valid DAC state. A valid held state leaves 40 to 50 mV of DC differential on the tank,
* which at ss_hot weakens the Q-trim pair, so its codes put the running loop near
* oscillation (doc/failures.md). The transient starts from the same operating point.
.control
set plainop
.endc

.options method=gear reltol=1e-4
.include benches/search.inc

.control

* Run 320 clock cycles at 2e-4, which moved the tone by 0.045 dB at most over the corners,
* where 3e-4 moved it by 0.053 dB (doc/failures.md); reset restores the search's 1e-4 first
reset
option reltol=2e-4
tran 20p 805n 0 20p
* Peak node swing per side and supply power, first 64 cycles dropped
let swa = abs(v(xdut.ap) - v(xdut.an)) / 2
let swb = abs(v(xdut.bp) - v(xdut.bn)) / 2
meas tran swing_a max swa from=160n to=805n
meas tran swing_b max swb from=160n to=805n
let peak_swing_mv = 1000 * swing_a
if swing_b > swing_a
  let peak_swing_mv = 1000 * swing_b
end
let isup = -i(vdd)
meas tran iavg avg isup from=160n to=805n
let power_mw = iavg * mean(v(vdd)) * 1000
echo "peak_swing_mv = $&peak_swing_mv"
echo "power_mw = $&power_mw"
linearize v(clk) v(out) v(inp) v(inn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
let clkv = v(clk)
let bitv = v(out)
let vinv = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata modulator.dat clkv bitv vinv

.endc
.end
