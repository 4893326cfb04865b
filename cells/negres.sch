v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=p}
C {iopin.sym} -300 30 0 0 {name=p2 lab=n}
C {iopin.sym} -300 60 0 0 {name=p3 lab=q0}
C {iopin.sym} -300 90 0 0 {name=p4 lab=q1}
C {iopin.sym} -300 120 0 0 {name=p5 lab=q2}
C {iopin.sym} -300 150 0 0 {name=p6 lab=q3}
C {iopin.sym} -300 180 0 0 {name=p7 lab=q4}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {trimmed cross-coupled pair, weak inversion} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=n}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=p}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {trimmed cross-coupled pair} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=s2}
T {degeneration widens the linear range} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MS01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 160 0 0 {name=l12 sig_type=std_logic lab=q0}
C {lab_pin.sym} 20 190 0 0 {name=l13 sig_type=std_logic lab=y01}
C {lab_pin.sym} 20 160 0 0 {name=l14 sig_type=std_logic lab=vss}
T {bit 0 switch} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MU01 l=8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l15 sig_type=std_logic lab=y01}
C {lab_pin.sym} 500 160 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 190 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bit 0 tail, l=8u for a sub-microamp current} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MS02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 160 0 0 {name=l20 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1060 190 0 0 {name=l21 sig_type=std_logic lab=y02}
C {lab_pin.sym} 1060 160 0 0 {name=l22 sig_type=std_logic lab=vss}
T {bit 0 switch} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MU02 l=8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=y02}
C {lab_pin.sym} -20 320 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bit 0 tail} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MS11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 320 0 0 {name=l28 sig_type=std_logic lab=q1}
C {lab_pin.sym} 540 350 0 0 {name=l29 sig_type=std_logic lab=y11}
C {lab_pin.sym} 540 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bit 1 switch} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MU11 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l31 sig_type=std_logic lab=y11}
C {lab_pin.sym} 1020 320 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 350 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {bit 1 tail} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l35 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 480 0 0 {name=l36 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 510 0 0 {name=l37 sig_type=std_logic lab=y12}
C {lab_pin.sym} 20 480 0 0 {name=l38 sig_type=std_logic lab=vss}
T {bit 1 switch} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MU12 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l39 sig_type=std_logic lab=y12}
C {lab_pin.sym} 500 480 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 510 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l42 sig_type=std_logic lab=vss}
T {bit 1 tail} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MS21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l43 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 480 0 0 {name=l44 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1060 510 0 0 {name=l45 sig_type=std_logic lab=y21}
C {lab_pin.sym} 1060 480 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bit 2 switch} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MU21 l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l47 sig_type=std_logic lab=y21}
C {lab_pin.sym} -20 640 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l50 sig_type=std_logic lab=vss}
T {bit 2 tail} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MS22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 640 0 0 {name=l52 sig_type=std_logic lab=q2}
C {lab_pin.sym} 540 670 0 0 {name=l53 sig_type=std_logic lab=y22}
C {lab_pin.sym} 540 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bit 2 switch} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MU22 l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l55 sig_type=std_logic lab=y22}
C {lab_pin.sym} 1020 640 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 670 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 0 {name=l58 sig_type=std_logic lab=vss}
T {bit 2 tail} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l60 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 830 0 0 {name=l61 sig_type=std_logic lab=y31}
C {lab_pin.sym} 20 800 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bit 3 switch} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MU31 l=8u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l63 sig_type=std_logic lab=y31}
C {lab_pin.sym} 500 800 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 830 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bit 3 tail} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MS32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 800 0 0 {name=l68 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1060 830 0 0 {name=l69 sig_type=std_logic lab=y32}
C {lab_pin.sym} 1060 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {bit 3 switch} 1100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MU32 l=8u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l71 sig_type=std_logic lab=y32}
C {lab_pin.sym} -20 960 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 990 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l74 sig_type=std_logic lab=vss}
T {bit 3 tail} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MS41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 960 0 0 {name=l76 sig_type=std_logic lab=q4}
C {lab_pin.sym} 540 990 0 0 {name=l77 sig_type=std_logic lab=y41}
C {lab_pin.sym} 540 960 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bit 4 switch} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MU41 l=8u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l79 sig_type=std_logic lab=y41}
C {lab_pin.sym} 1020 960 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 990 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 960 0 0 {name=l82 sig_type=std_logic lab=vss}
T {bit 4 tail, 16 times bit 0} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MS42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l83 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1120 0 0 {name=l84 sig_type=std_logic lab=q4}
C {lab_pin.sym} 20 1150 0 0 {name=l85 sig_type=std_logic lab=y42}
C {lab_pin.sym} 20 1120 0 0 {name=l86 sig_type=std_logic lab=vss}
T {bit 4 switch} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MU42 l=8u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 0 {name=l87 sig_type=std_logic lab=y42}
C {lab_pin.sym} 500 1120 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1150 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 0 {name=l90 sig_type=std_logic lab=vss}
T {bit 4 tail} 580 1100 0 0 0.2 0.2 {}
