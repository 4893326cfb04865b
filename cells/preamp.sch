v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -300 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=boost}
C {ipin.sym} -300 -210 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 12u for gm near 0.5 mS at 50 uA and a gain above 4} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matched to M1} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cancels the Miller part of M1 Cgd, half width because both overlaps count} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Miller neutralization, matched to M3} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail at 100 uA from vbn, l=1u as the bias reference} 2840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=R1 w=0.5u l=17.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 9 kOhm, 0.45 V drop keeps the latch input near 0.65 V at ss_cold} 3540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 3500 30 0 0 {name=l22 lab=outn}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5u l=17.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matched to R1} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limiter pair, fed back from the far output so it adds negative conductance on node B} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 720 230 0 0 {name=l27 lab=lim}
C {lab_pin.sym} 720 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limiter pair, matched to ML1} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=lim}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost switch} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 170 0 0 {name=l33 lab=lim}
C {lab_pin.sym} 2080 200 0 0 {name=l34 lab=boost}
C {lab_pin.sym} 2120 230 0 0 {name=l35 lab=limt}
C {lab_pin.sym} 2120 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=ML4 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limiter tail, about 0.8 uA at tt; the pair switches fully at a few mV, so this current sets the test amplitude} 2840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 170 0 0 {name=l37 lab=limt}
C {lab_pin.sym} 2780 200 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 2820 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l40 lab=vss}
