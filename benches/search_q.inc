* warpnotch bench Q code search

.control
* Find the Q code: highest stable code with Q under 90
repeat 5
  setplot const
  let qmid = floor((qlo + qhi) / 2)
  alterparam qcode = $&qmid
  reset
  if $?plainop = 0
    optran 0 0 0 1n 1u 0
  end

  * Reject a tank still ringing after the operating-point transient. It grows or has a
  * Q far above the limit, and its .ac would be linearised at an arbitrary instant.
  * The plain operating point leaves the latch metastable, so its transient would ring
  let const.ring = 0
  if $?plainop = 0
    tran 0.1n 40n
    let vring = v(xdut.bp) - v(xdut.bn) + v(xdut.ap) - v(xdut.an)
    let const.ring = vecmax(vring) - vecmin(vring)
    option reltol=1e-3
    optran 0 0 0 1n 1u 0
  end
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
      if $?plainop = 0
        option reltol=1e-3
        optran 0 0 0 1n 1u 0
      end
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
