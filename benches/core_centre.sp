* warpnotch core centre frequency by .ac

.include build/cells/bias.spice
.include build/cells/dac.spice

.param capcode=15

* Supply and the bias cell
vdd vdd 0 {vdd}
iib vdd ibias 50u
xbias ibias vbn vbp vcm vcas vdd 0 bias

* AC input from a 100 ohm differential source
vsp sinp 0 dc 0.72 ac 0.5
vsn sinn 0 dc 0.72 ac -0.5
rsp sinp inp 50
rsn sinn inn 50

* Cap code from capcode, Q code 0, normal mode
vc0 c0 0 {vdd*(floor(capcode/1)-2*floor(capcode/2))}
vc1 c1 0 {vdd*(floor(capcode/2)-2*floor(capcode/4))}
vc2 c2 0 {vdd*(floor(capcode/4)-2*floor(capcode/8))}
vc3 c3 0 {vdd*(floor(capcode/8)-2*floor(capcode/16))}
vc4 c4 0 {vdd*floor(capcode/16)}
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vtest test 0 0

* Feedback DAC held in one valid state, which sets the tank's DC current
vout out 0 {vdd}
vqb qb 0 0
vkick kick 0 0
xdac ap an bp bn out qb test kick vbn vcas vdd 0 dac

* Core with its common-mode loops closed on the tank
xdut inp inn ap an bp bn ap an bp bn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test vcm vbn vbp vcas vdd 0 core

.control
set num_threads=1
op
echo "tank common mode: a $&v(ap) $&v(an) b $&v(bp) $&v(bn)"
echo "held state: out $&v(out) qb $&v(qb) dac1 gates $&v(xdac.g1p) $&v(xdac.g1n) dac2 gates $&v(xdac.g2p) $&v(xdac.g2n)"
ac lin 2001 50e6 200e6
let mag = abs(v(bp) - v(bn))
let f0 = 0
meas ac f0 max_at mag
if f0 lt 51e6 or f0 gt 199e6
  echo "error: no resonance inside the sweep (f0 = $&f0)"
  quit 1
end
let centre = f0 / 1e6
echo "centre_mhz = $&centre"
.endc
.end
