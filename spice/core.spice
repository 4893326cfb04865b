* warpnotch resonator core

.subckt core inp inn ap an bp bn sap san sbp sbn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test vcm vbn vbp
+ vcas vdd vss

* Input transconductor
xgmin inp inn ap an test vbn vcas vdd vss gm_in

* Transconductors, the second one wired inverting
xgm1 ap an bp bn vbn vcas vdd vss gm_res
xgm2 bp bn an ap vbn vcas vdd vss gm_res

* Tuning and Q enhancement
xcapa ap an c0 c1 c2 c3 c4 vdd vss capbank
xcapb bp bn c0 c1 c2 c3 c4 vdd vss capbank
xnega ap an q0 q1 q2 q3 q4 vbn vdd vss negres
xnegb bp bn q0 q1 q2 q3 q4 vbn vdd vss negres

* Common-mode loops, sensed through their own ports so a bench can open them
xcmfa ap an sap san vcm ctla vbn vbp vdd vss cmfb
xcmfb bp bn sbp sbn vcm ctlb vbn vbp vdd vss cmfb
.ends core
