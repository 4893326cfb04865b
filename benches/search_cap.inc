* warpnotch bench cap code search at Q code 0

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
let flo_known = 0
let fhi_known = 0
let cend = 0
let known = 0
let side = 0
let cbest = 0
let cref = 0
let ctry = 0
let fbest = 0
let ring = 0

* Show the DAC state that a search from the plain operating point measures, because
* that point leaves the retiming outputs alike and is not a state of operation
if $?plainop = 1
  op
  echo "plain state: out $&v(out) qb $&v(xdut.qb) dac1 gates $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n) dac2 gates $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"
end

* The operating point comes from a transient (optran) from the held state. That
* transient only has to settle, and at 1e-3 tolerance it reaches the same point as at
* the bench's 1e-4 (the same .ac peak, and a loaded Q 0.01 % apart, at tt and ff_cold)
* in about 60 % of the time. reset restores the bench's tolerance. A transient that
* looks for a ringing tank keeps 1e-4: at ff_cold, Q code 8, a growing tank rang by
* 0.41 V in 40 ns at 1e-4 but by 0.15 mV at 1e-3, which damps the growth.

* Find the cap code nearest 100 MHz at Q code 0; f0 falls as the code rises
alterparam qcode = 0
repeat 5
  setplot const
  let cmid = floor((clo + chi) / 2)
  alterparam capcode = $&cmid
  reset
  if $?plainop = 0
    option reltol=1e-3
    optran 0 0 0 1n 1u 0
  end
  ac dec 300 50e6 200e6
  let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
  let cf0 = 0
  meas ac cf0 when phs=-1.5707963 fall=1
  let const.fc = cf0
  setplot const
  if fc > 100e6
    let clo = cmid
    let flo = fc
    let flo_known = 1
  else
    let chi = cmid
    let fhi = fc
    let fhi_known = 1
  end
end
* Measure an end of the last interval only where the bisection has not measured it
let cend = clo
let known = flo_known
let side = 0
repeat 2
  setplot const
  if known = 0
    alterparam capcode = $&cend
    reset
    if $?plainop = 0
      option reltol=1e-3
      optran 0 0 0 1n 1u 0
    end
    ac dec 300 50e6 200e6
    let phs = cph(v(xdut.bp) - v(xdut.bn)) - cph(v(xdut.bp) - v(xdut.bn))[0]
    let cf0 = 0
    meas ac cf0 when phs=-1.5707963 fall=1
    let const.fc = cf0
    setplot const
    if side = 0
      let flo = fc
    else
      let fhi = fc
    end
  end
  let cend = chi
  let known = fhi_known
  let side = 1
end
setplot const
let cbest = chi
if abs(flo - 100e6) < abs(fhi - 100e6)
  let cbest = clo
end
alterparam capcode = $&cbest
.endc
