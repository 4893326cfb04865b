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
vk0 k0 0 {vdd*(floor(capcode/1)-2*floor(capcode/2))}
vk1 k1 0 {vdd*(floor(capcode/2)-2*floor(capcode/4))}
vk2 k2 0 {vdd*(floor(capcode/4)-2*floor(capcode/8))}
vk3 k3 0 {vdd*(floor(capcode/8)-2*floor(capcode/16))}
vk4 k4 0 {vdd*floor(capcode/16)}
vq0 t0 0 {vdd*(floor(qcode/1)-2*floor(qcode/2))}
vq1 t1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 t2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq3 t3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq4 t4 0 {vdd*floor(qcode/16)}
vtest test 0 0
vboost boost 0 0
vkick kick 0 0

xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch
cout out 0 20f
.nodeset v(out)=1 v(xdut.qb)=0

.options method=gear reltol=1e-4
.control
set num_threads=1

* Search state lives in the const plot, because every analysis opens a new plot
let qlo = 0
let qhi = 32
let qmid = 0
let qval = 0
let clo = 0
let chi = 31
let cmid = 0
let fc = 0
let flo = 0
let fhi = 0
let cbest = 0
let cref = 0
let ctry = 0
let fbest = 0

* Find the cap code nearest 100 MHz at Q code 0; f0 falls as the code rises
alterparam qcode = 0
repeat 5
  setplot const
  let cmid = floor((clo + chi) / 2)
  alterparam capcode = $&cmid
  reset
  ac dec 300 50e6 200e6
  let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
  let cf0 = 0
  meas ac cf0 when phs=-1.5707963 fall=1
  let const.fc = cf0
  setplot const
  if fc > 100e6
    let clo = cmid
  else
    let chi = cmid
  end
end
setplot const
alterparam capcode = $&clo
reset
ac dec 300 50e6 200e6
let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
let cf0 = 0
meas ac cf0 when phs=-1.5707963 fall=1
let const.flo = cf0
setplot const
alterparam capcode = $&chi
reset
ac dec 300 50e6 200e6
let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
let cf0 = 0
meas ac cf0 when phs=-1.5707963 fall=1
let const.fhi = cf0
setplot const
let cbest = chi
if abs(flo - 100e6) < abs(fhi - 100e6)
  let cbest = clo
end
alterparam capcode = $&cbest

* Find the Q code: highest stable code with Q under 90
repeat 5
  setplot const
  let qmid = floor((qlo + qhi) / 2)
  alterparam qcode = $&qmid
  reset
  ac lin 2001 90e6 110e6
  let hb = v(xdut.bp) - v(xdut.bn)
  let mag = abs(hb)
  let phs = cph(hb) - cph(hb)[0]
  let qf1 = 0
  let qf2 = 1
  let qrise = 0
  meas ac qpk max mag
  let qlvl = qpk / sqrt(2)
  meas ac qf1 when mag=qlvl rise=1
  meas ac qf2 when mag=qlvl fall=last
  meas ac qrise when phs=1.5707963 rise=1
  let const.qval = sqrt(qf1 * qf2) / (qf2 - qf1)
  if qrise > 0
    let const.qval = 1e6
  end
  setplot const
  if qval > 90
    let qhi = qmid
  else
    let qlo = qmid
  end
end
setplot const
alterparam qcode = $&qlo

* Refine the cap code at the chosen Q code, one step either side
let cref = cbest
let ctry = cbest - 1
let fbest = 1e12
repeat 3
  setplot const
  if ctry >= 0
    if ctry <= 31
      alterparam capcode = $&ctry
      reset
      ac lin 2001 90e6 110e6
      let mag = abs(v(xdut.bp) - v(xdut.bn))
      meas ac fref max_at mag
      let const.fc = fref
      setplot const
      if abs(fc - 100e6) < abs(fbest - 100e6)
        let fbest = fc
        let cref = ctry
      end
    end
  end
  let ctry = ctry + 1
end
let cbest = cref
alterparam capcode = $&cbest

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
setplot const
echo "cap_code = $&cbest"
echo "q_code = $&qlo"
.endc
.end
