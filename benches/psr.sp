* warpnotch supply rejection at 100 MHz

.include spice/warpnotch.spice

.param capcode=16 qcode=22 vin_cm=0.72 ain=1 asup=0

* Supply and bias current
vdd vdd 0 dc {vdd} ac {asup}
iib vdd ibias 50u

* Clock held low; the latch and the DAC drivers hold one state
vclk clksrc 0 dc 0
rclk clksrc clk 50

* AC input from a 100 ohm differential source
vsp sinp 0 dc {vin_cm} ac {0.5*ain}
vsn sinn 0 dc {vin_cm} ac {-0.5*ain}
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

.control
let gin = 0
let worst = 1e3
let state = 1
let valid = 0
let pstate = 0

* Input and supply transfers to node B at 100 MHz, in each held state
repeat 2
  setplot const
  alterparam outstate = $&state
  alterparam ain = 1
  alterparam asup = 0
  reset
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
  op
  echo "state $&const.state: out $&v(out) qb $&v(xdut.qb) dac1 gates $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n) dac2 gates $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"
  let const.valid = abs(v(xdut.xdac.g1p) - v(xdut.xdac.g1n)) gt 0.8 * v(vdd) and abs(v(xdut.xdac.g2p) - v(xdut.xdac.g2n)) gt 0.8 * v(vdd)
  ac lin 1 100e6 100e6
  let const.gin = abs(v(xdut.bp) - v(xdut.bn))
  setplot const
  alterparam ain = 0
  alterparam asup = 1
  reset
  option reltol=1e-3
  optran 0 0 0 1n 1u 0
  ac lin 1 100e6 100e6
  let hsup = abs(v(xdut.bp) - v(xdut.bn))
  let const.pstate = 20 * log10(const.gin / hsup)
  echo "psr_state$&const.state = $&const.pstate"
  setplot const
  if valid = 0
    echo "error: held state $&state is not a valid DAC state"
    let worst = -1e3
  end
  if pstate < worst
    let worst = pstate
  end
  let state = 0
end
setplot const
if worst > -1e3
  echo "psr_db = $&worst"
end
.endc
.end
