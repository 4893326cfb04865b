* warpnotch core

.subckt core inp inn ap an bp bn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test vcm vbn vbp vcas vdd vss
xgmin inp inn ap an test vbn vcas vdd vss gm_in
xres ap an bp bn ap an bp bn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 vcm vbn vbp vcas vdd vss resonator

* Estimated wire loads of the input nets
cwip inp vss 10f
cwin inn vss 10f
.ends core
