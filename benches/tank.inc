* warpnotch bench: centre and loaded Q at the codes found, in both held states

* Used by the trim bench and by the psr bench, whose mismatch samples give the
* centre and Q rows of the samples. Each state is held through the real latch and
* drivers (benches/state.inc); a tank that still rings after the operating-point
* transient or whose phase rises through +90 degrees is reported as growing.

.control
let state = 1
let valid = 0
let grows = 0
let ring = 0
let ferr = 0
let qload = 0
let ferr_worst = 0
let qload_worst = 0
let margin = 0
let margin_worst = 0

* Centre and Q at the chosen codes, in each held state
repeat 2
  setplot const
  alterparam outstate = $&state
  reset
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
  op
  echo "state $&const.state: out $&v(out) qb $&v(xdut.qb) dac1 gates $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n) dac2 gates $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"
  let const.valid = abs(v(xdut.xdac.g1p) - v(xdut.xdac.g1n)) gt 0.8 * v(vdd) and abs(v(xdut.xdac.g2p) - v(xdut.xdac.g2n)) gt 0.8 * v(vdd)
  option reltol=1e-4
  optran 0 0 0 1n 1u 0
  tran 0.1n 40n
  let vring = v(xdut.bp) - v(xdut.bn) + v(xdut.ap) - v(xdut.an)
  let const.ring = vecmax(vring) - vecmin(vring)
  echo "ring_v_state$&const.state = $&const.ring"
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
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
  let const.qload = sqrt(f1 * f2) / (f2 - f1)
  let const.ferr = (f0 / 100e6 - 1) * 100
  let const.grows = qrise gt 0 or const.ring gt 1e-3
  echo "f0_error_pct_state$&const.state = $&const.ferr"
  echo "q_loaded_state$&const.state = $&const.qload"
  setplot const
  if valid = 0
    echo "error: held state $&state is not a valid DAC state"
    let grows = 1
  end
  if grows
    echo "error: the chosen codes give a growing tank in state $&state"
    let qload = 0
  end

  * Keep the figure with the smaller margin to its limits
  if abs(ferr) > abs(ferr_worst)
    let ferr_worst = ferr
  end
  let margin = qload - 30
  if 150 - qload < margin
    let margin = 150 - qload
  end
  if state = 1
    let qload_worst = qload
    let margin_worst = margin
  end
  if margin < margin_worst
    let qload_worst = qload
    let margin_worst = margin
  end
  let state = 0
end
setplot const
echo "f0_error_pct = $&ferr_worst"
echo "q_loaded = $&qload_worst"
.endc
