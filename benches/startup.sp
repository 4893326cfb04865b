* warpnotch start-up from a supply ramp

.include spice/warpnotch.spice

.param capcode=15 qcode=12 vin_cm=0.72 vin_pk=0.1

* Supply ramps over 200 ns with clock and bias present
vdd vdd 0 pwl(0 0 200n {vdd})
iib vdd ibias 50u
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

* Input tone from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} sin({vin_cm} {vin_pk/2} 100e6 0 0 0)
vsn sinn 0 dc {vin_cm} sin({vin_cm} {-vin_pk/2} 100e6 0 0 0)
rsp sinp inp 50
rsn sinn inn 50

* Codes held at the supply so they rise with it
bk0 k0 0 v = v(vdd)*(floor(capcode/1)-2*floor(capcode/2))
bk1 k1 0 v = v(vdd)*(floor(capcode/2)-2*floor(capcode/4))
bk2 k2 0 v = v(vdd)*(floor(capcode/4)-2*floor(capcode/8))
bk3 k3 0 v = v(vdd)*(floor(capcode/8)-2*floor(capcode/16))
bk4 k4 0 v = v(vdd)*floor(capcode/16)
bq0 t0 0 v = v(vdd)*(floor(qcode/1)-2*floor(qcode/2))
bq1 t1 0 v = v(vdd)*(floor(qcode/2)-2*floor(qcode/4))
bq2 t2 0 v = v(vdd)*(floor(qcode/4)-2*floor(qcode/8))
bq3 t3 0 v = v(vdd)*(floor(qcode/8)-2*floor(qcode/16))
bq4 t4 0 v = v(vdd)*floor(qcode/16)
vtest test 0 0
vboost boost 0 0
vkick kick 0 0

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f

.options method=gear reltol=1e-4
.control
set num_threads=1
* A 50 ps step read the same settling time as a 20 ps one (326.35 ns at tt, scratch runs) in 70 % of the time
* 7e-4 held the settling time within 5 ns of 1e-4 at every corner (4.8 ns at ff_cold), where 1e-3
* moved it by 8 ns there (doc/failures.md)
option reltol=7e-4
tran 50p 700n 0 50p uic

* Common modes within 20 mV of their final value, timed from the end of the ramp
let cma = (v(xdut.ap) + v(xdut.an)) / 2
let cmb = (v(xdut.bp) + v(xdut.bn)) / 2
meas tran cmafin avg cma from=650n to=700n
meas tran cmbfin avg cmb from=650n to=700n
let erra = abs(cma - cmafin)
let errb = abs(cmb - cmbfin)
meas tran tla when erra=0.02 fall=last
meas tran tlb when errb=0.02 fall=last
let tlast = tla
if tlb > tla
  let tlast = tlb
end
let settle_ns = (tlast - 200n) * 1e9
if settle_ns < 0
  let settle_ns = 0
end

* Bitstream must toggle in the last 100 ns
let outv = v(out)
meas tran outmax max outv from=600n to=700n
meas tran outmin min outv from=600n to=700n
if outmax - outmin < 0.5 * mean(v(vdd))
  echo "error: the bitstream does not toggle after start-up"
  let settle_ns = 1e4
end
echo "settle_ns = $&settle_ns"
.endc
.end
