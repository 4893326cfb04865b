* warpnotch common-mode loop gain

.param capcode=15 qcode=0 vin_cm=0.72 loop_a=1

* Supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 50u

* Quiet inputs from a 100 ohm differential source
vsp sinp 0 {vin_cm}
vsn sinn 0 {vin_cm}
rsp sinp inp 50
rsn sinn inn 50
vclk clksrc 0 dc 0
rclk clksrc clk 50

* Codes and mode pins
.include benches/pins.inc

* The warpnotch blocks with the sense inputs of both loops brought out
.subckt loops inp inn clk ibias c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test boost kick out ap an bp bn
+ sap san sbp sbn vdd vss
xbias ibias vbn vbp vcm vcas vdd vss bias
xcore inp inn ap an bp bn sap san sbp sbn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test vcm vbn vbp vcas vdd vss
+ core
xclk clk clki clkb vdd vss clkbuf
xpre bp bn prep pren boost vbn vdd vss preamp
xlat prep pren clki clkb out qb test boost vbn vdd vss latch
xdac ap an bp bn out qb test kick vbn vcas vdd vss dac
.ends loops
xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out ap an bp bn sap san sbp sbn
+ vdd 0 loops
cout out 0 20f
.include benches/state.inc

* Open one loop at its sense gates: a series source injects in common mode. The gates
* load their node far less than the node's own impedance, so voltage injection alone
* gives the loop gain, and the DC path stays closed for the held state.
vsap sap ap dc 0 ac {loop_a}
vsan san an dc 0 ac {loop_a}
vsbp sbp bp dc 0 ac {1-loop_a}
vsbn sbn bn dc 0 ac {1-loop_a}

.control
set num_threads=1
let state = 1
let worst = 1e3
let margin = 0

* Both loops in each held state
repeat 2
  setplot const
  alterparam outstate = $&state
  alterparam loop_a = 1
  reset
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
  op
  echo "state $&const.state: out $&v(out) qb $&v(xdut.qb) dac1 gates $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n) dac2 gates $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"
  let invalid = abs(v(xdut.xdac.g1p) - v(xdut.xdac.g1n)) lt 0.8 * v(vdd) or abs(v(xdut.xdac.g2p) - v(xdut.xdac.g2n)) lt 0.8 * v(vdd)
  if invalid
    echo "error: held state $&const.state is not a valid DAC state"
    let const.worst = -1e3
  end

  * Loop A
  ac dec 100 1e4 10e9
  let gain = -(v(ap) + v(an)) / (v(sap) + v(san))
  let gdb = db(gain)
  let gph = 180 / pi * (cph(gain) - cph(gain)[0] + ph(gain)[0])
  meas ac fua when gdb=0 fall=1
  meas ac pha find gph at=fua
  let const.margin = 180 + pha
  echo "margin_a_deg_state$&const.state = $&const.margin"
  setplot const
  if margin < worst
    let worst = margin
  end

  * Loop B
  alterparam loop_a = 0
  reset
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
  ac dec 100 1e4 10e9
  let gain = -(v(bp) + v(bn)) / (v(sbp) + v(sbn))
  let gdb = db(gain)
  let gph = 180 / pi * (cph(gain) - cph(gain)[0] + ph(gain)[0])
  meas ac fub when gdb=0 fall=1
  meas ac phb find gph at=fub
  let const.margin = 180 + phb
  echo "margin_b_deg_state$&const.state = $&const.margin"
  setplot const
  if margin < worst
    let worst = margin
  end
  let state = 0
end
setplot const
if worst > -1e3
  echo "phase_margin_deg = $&worst"
end
.endc
.end
