* warpnotch common-mode loop gain

.include spice/resonator.spice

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
xbias ibias vbn vbp vcm vcas vdd 0 bias
xgmin inp inn ap an test vbn vcas vdd 0 gm_in
xres ap an bp bn sap san sbp sbn k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 boost vcm vbn vbp vcas vdd 0 resonator
xclkb clk clki clkb vdd 0 clkbuf
xpre bp bn prep pren vbn vdd 0 preamp
xlat prep pren clki clkb out qb vdd 0 latch
xdac ap an bp bn out qb test kick vbn vcas vdd 0 dac
.nodeset v(out)=1 v(qb)=0

* Open one loop at its sense gates: DC closed, AC driven in common mode
lsap ap sap {loop_a*1e3+1e-12}
lsan an san {loop_a*1e3+1e-12}
lsbp bp sbp {(1-loop_a)*1e3+1e-12}
lsbn bn sbn {(1-loop_a)*1e3+1e-12}
vinj inj 0 dc 0 ac 1
csap inj sap {loop_a*1+1e-18}
csan inj san {loop_a*1+1e-18}
csbp inj sbp {(1-loop_a)*1+1e-18}
csbn inj sbn {(1-loop_a)*1+1e-18}

.control
set num_threads=1
let pma = 0

* Loop A
ac dec 100 1e4 10e9
let gain = -(v(ap) + v(an)) / (v(sap) + v(san))
let gdb = db(gain)
let gph = 180 / pi * (cph(gain) - cph(gain)[0] + ph(gain)[0])
meas ac fua when gdb=0 fall=1
meas ac pha find gph at=fua
let margin_a = 180 + pha
let const.pma = margin_a
echo "margin_a_deg = $&margin_a"

* Loop B
setplot const
alterparam loop_a = 0
reset
ac dec 100 1e4 10e9
let gain = -(v(bp) + v(bn)) / (v(sbp) + v(sbn))
let gdb = db(gain)
let gph = 180 / pi * (cph(gain) - cph(gain)[0] + ph(gain)[0])
meas ac fub when gdb=0 fall=1
meas ac phb find gph at=fub
let pmb = 180 + phb
echo "margin_b_deg = $&pmb"
let phase_margin_deg = pmb
if const.pma < pmb
  let phase_margin_deg = const.pma
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
