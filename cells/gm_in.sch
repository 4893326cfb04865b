v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 30 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 60 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 90 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=test}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vcas}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair at 100 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode raises the output resistance on node A} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R1 w=1u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 130 0 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 190 0 0 {name=l18 sig_type=std_logic lab=s2}
T {degeneration centres the tone gain over the corners} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l19 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 160 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 190 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l22 sig_type=std_logic lab=vss}
T {split tail 100 uA} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M6 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 320 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l26 sig_type=std_logic lab=vss}
T {split tail 100 uA} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 320 0 0 {name=l28 sig_type=std_logic lab=testb}
C {lab_pin.sym} 540 350 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 540 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {tail to the pair in normal mode} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 320 0 0 {name=l32 sig_type=std_logic lab=testb}
C {lab_pin.sym} 1060 350 0 0 {name=l33 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1060 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tail to the pair in normal mode} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l35 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 480 0 0 {name=l36 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 510 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 480 0 0 {name=l38 sig_type=std_logic lab=vss}
T {tail to the cascode in test mode, node A keeps its current} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l39 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 480 0 0 {name=l40 sig_type=std_logic lab=test}
C {lab_pin.sym} 540 510 0 0 {name=l41 sig_type=std_logic lab=t2}
C {lab_pin.sym} 540 480 0 0 {name=l42 sig_type=std_logic lab=vss}
T {tail to the cascode in test mode} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l43 sig_type=std_logic lab=testb}
C {lab_pin.sym} 1020 480 0 0 {name=l44 sig_type=std_logic lab=test}
C {lab_pin.sym} 1060 510 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l46 sig_type=std_logic lab=vss}
T {test inverter} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l48 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=testb}
C {lab_pin.sym} 20 640 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {test inverter} 60 620 0 0 0.2 0.2 {}
