* warpnotch bench code search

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
let ring = 0

* Find the cap code nearest 100 MHz at Q code 0; f0 falls as the code rises
alterparam qcode = 0
repeat 5
  setplot const
  let cmid = floor((clo + chi) / 2)
  alterparam capcode = $&cmid
  reset
  optran 0 0 0 1n 1u 0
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
optran 0 0 0 1n 1u 0
ac dec 300 50e6 200e6
let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
let cf0 = 0
meas ac cf0 when phs=-1.5707963 fall=1
let const.flo = cf0
setplot const
alterparam capcode = $&chi
reset
optran 0 0 0 1n 1u 0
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
  optran 0 0 0 1n 1u 0

  * Reject a tank still ringing after the operating-point transient. It grows or has a
  * Q far above the limit, and its .ac would be linearised at an arbitrary instant.
  tran 0.1n 40n
  let vring = v(xdut.bp) - v(xdut.bn) + v(xdut.ap) - v(xdut.an)
  let const.ring = vecmax(vring) - vecmin(vring)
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
  if ring > 1e-3
    let qval = 1e6
  end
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
      optran 0 0 0 1n 1u 0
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
echo "cap_code = $&cbest"
echo "q_code = $&qlo"
.endc
