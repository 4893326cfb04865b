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
C {iopin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vcas}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, gm near 2.8 mS at 240 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, fingered with M1} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode raises the output resistance on node B} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R1 w=2u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 130 0 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 190 0 0 {name=l18 sig_type=std_logic lab=s2}
T {degeneration sets G near 0.9 mS} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=C1 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1040 190 0 0 {name=l20 sig_type=std_logic lab=s2}
T {phase lead cancels most of the cascode pole at 100 MHz} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M5 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {split tail 250 uA} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M6 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 320 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {split tail 250 uA} 580 300 0 0 0.2 0.2 {}
