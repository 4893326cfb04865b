v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ap}
C {iopin.sym} -300 30 0 0 {name=p2 lab=an}
C {iopin.sym} -300 60 0 0 {name=p3 lab=bp}
C {iopin.sym} -300 90 0 0 {name=p4 lab=bn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=d}
C {iopin.sym} -300 150 0 0 {name=p6 lab=db}
C {iopin.sym} -300 180 0 0 {name=p7 lab=park}
C {iopin.sym} -300 210 0 0 {name=p8 lab=kick}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vcas}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vdm}
T {first filter section, 6 kOhm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2.7 pF, pole near 10 MHz} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=vdr}
T {second section, the rail is 40 dB down at 100 MHz} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C2 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 0 190 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2.7 pF} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l9 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 500 160 0 0 {name=l10 sig_type=std_logic lab=kick}
C {lab_pin.sym} 540 190 0 0 {name=l11 sig_type=std_logic lab=kb}
C {lab_pin.sym} 540 160 0 0 {name=l12 sig_type=std_logic lab=vdr}
T {kick inverter} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l13 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1020 160 0 0 {name=l14 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1060 190 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {kick inverter} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=vdr}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vdr}
T {park inverter} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 320 0 0 {name=l22 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {park inverter} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l25 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 1020 320 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 350 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 320 0 0 {name=l28 sig_type=std_logic lab=vdr}
T {first DAC park, nor of pb and kick} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 480 0 0 {name=l30 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 510 0 0 {name=l31 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 20 480 0 0 {name=l32 sig_type=std_logic lab=vdr}
T {nor} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l33 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 500 480 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 510 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l36 sig_type=std_logic lab=vss}
T {nor} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l37 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 1020 480 0 0 {name=l38 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1060 510 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nor} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 sig_type=std_logic lab=vdr}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 670 0 0 {name=l43 sig_type=std_logic lab=dk}
C {lab_pin.sym} 20 640 0 0 {name=l44 sig_type=std_logic lab=vdr}
T {d or kick, nand of db and kb} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l45 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 500 640 0 0 {name=l46 sig_type=std_logic lab=kb}
C {lab_pin.sym} 540 670 0 0 {name=l47 sig_type=std_logic lab=dk}
C {lab_pin.sym} 540 640 0 0 {name=l48 sig_type=std_logic lab=vdr}
T {nand} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l49 sig_type=std_logic lab=dk}
C {lab_pin.sym} 1020 640 0 0 {name=l50 sig_type=std_logic lab=db}
C {lab_pin.sym} 1060 670 0 0 {name=l51 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {nand} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=kb}
C {lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nand} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l57 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 500 800 0 0 {name=l58 sig_type=std_logic lab=dk}
C {lab_pin.sym} 540 830 0 0 {name=l59 sig_type=std_logic lab=dkb}
C {lab_pin.sym} 540 800 0 0 {name=l60 sig_type=std_logic lab=vdr}
T {inverter} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l61 sig_type=std_logic lab=dkb}
C {lab_pin.sym} 1020 800 0 0 {name=l62 sig_type=std_logic lab=dk}
C {lab_pin.sym} 1060 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {inverter} 1100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 sig_type=std_logic lab=vdr}
C {lab_pin.sym} -20 960 0 0 {name=l66 sig_type=std_logic lab=dkb}
C {lab_pin.sym} 20 990 0 0 {name=l67 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 960 0 0 {name=l68 sig_type=std_logic lab=vdr}
T {first DAC n-side gate drive} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l69 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 960 0 0 {name=l70 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 540 990 0 0 {name=l71 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 540 960 0 0 {name=l72 sig_type=std_logic lab=vdr}
T {nor} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l73 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 1020 960 0 0 {name=l74 sig_type=std_logic lab=dkb}
C {lab_pin.sym} 1060 990 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 960 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nor} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l77 sig_type=std_logic lab=g1n}
C {lab_pin.sym} -20 1120 0 0 {name=l78 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 20 1150 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l80 sig_type=std_logic lab=vss}
T {nor} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 0 {name=l81 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 500 1120 0 0 {name=l82 sig_type=std_logic lab=dk}
C {lab_pin.sym} 540 1150 0 0 {name=l83 sig_type=std_logic lab=n4}
C {lab_pin.sym} 540 1120 0 0 {name=l84 sig_type=std_logic lab=vdr}
T {first DAC p-side gate drive} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l85 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1020 1120 0 0 {name=l86 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 1060 1150 0 0 {name=l87 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 1060 1120 0 0 {name=l88 sig_type=std_logic lab=vdr}
T {nor} 1100 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l89 sig_type=std_logic lab=g1p}
C {lab_pin.sym} -20 1280 0 0 {name=l90 sig_type=std_logic lab=dk}
C {lab_pin.sym} 20 1310 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
T {nor} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 0 {name=l93 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 500 1280 0 0 {name=l94 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 540 1310 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l96 sig_type=std_logic lab=vss}
T {nor} 580 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 0 {name=l97 sig_type=std_logic lab=vdr}
C {lab_pin.sym} 1020 1280 0 0 {name=l98 sig_type=std_logic lab=db}
C {lab_pin.sym} 1060 1310 0 0 {name=l99 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1060 1280 0 0 {name=l100 sig_type=std_logic lab=vdr}
T {second DAC n-side gate drive} 1100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l101 sig_type=std_logic lab=n5}
C {lab_pin.sym} -20 1440 0 0 {name=l102 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 1470 0 0 {name=l103 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 20 1440 0 0 {name=l104 sig_type=std_logic lab=vdr}
T {nor} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l105 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 500 1440 0 0 {name=l106 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 1470 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nor} 580 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=l109 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1020 1440 0 0 {name=l110 sig_type=std_logic lab=park}
C {lab_pin.sym} 1060 1470 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l112 sig_type=std_logic lab=vss}
T {nor} 1100 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l113 sig_type=std_logic lab=vdr}
C {lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1630 0 0 {name=l115 sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 1600 0 0 {name=l116 sig_type=std_logic lab=vdr}
T {second DAC p-side gate drive} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l117 sig_type=std_logic lab=n6}
C {lab_pin.sym} 500 1600 0 0 {name=l118 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 1630 0 0 {name=l119 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 540 1600 0 0 {name=l120 sig_type=std_logic lab=vdr}
T {nor} 580 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l121 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1020 1600 0 0 {name=l122 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 1630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {nor} 1100 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l125 sig_type=std_logic lab=g2p}
C {lab_pin.sym} -20 1760 0 0 {name=l126 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 1790 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l128 sig_type=std_logic lab=vss}
T {nor} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M31 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l129 sig_type=std_logic lab=c1}
C {lab_pin.sym} 500 1760 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1790 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l132 sig_type=std_logic lab=vss}
T {first DAC current 40 uA} 580 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M32 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l133 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1020 1760 0 0 {name=l134 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 1790 0 0 {name=l135 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 1760 0 0 {name=l136 sig_type=std_logic lab=vss}
T {cascode isolates the switch node} 1100 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l137 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 1920 0 0 {name=l138 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 20 1950 0 0 {name=l139 sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 1920 0 0 {name=l140 sig_type=std_logic lab=vss}
T {steering switch, small to keep h1 under 5 fF} 60 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l141 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 1920 0 0 {name=l142 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 540 1950 0 0 {name=l143 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 1920 0 0 {name=l144 sig_type=std_logic lab=vss}
T {steering switch} 580 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1920 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1920 0 0 {name=l146 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 1060 1950 0 0 {name=l147 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1060 1920 0 0 {name=l148 sig_type=std_logic lab=vss}
T {park switch to the dummy} 1100 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M36 l=1u w=19.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l149 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 2080 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2110 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l152 sig_type=std_logic lab=vss}
T {second DAC current 48 uA, 1.2 times the first} 60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=M37 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l153 sig_type=std_logic lab=h2}
C {lab_pin.sym} 500 2080 0 0 {name=l154 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 2110 0 0 {name=l155 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 2080 0 0 {name=l156 sig_type=std_logic lab=vss}
T {cascode} 580 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l157 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 2080 0 0 {name=l158 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1060 2110 0 0 {name=l159 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1060 2080 0 0 {name=l160 sig_type=std_logic lab=vss}
T {steering switch} 1100 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l161 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 2240 0 0 {name=l162 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 20 2270 0 0 {name=l163 sig_type=std_logic lab=h2}
C {lab_pin.sym} 20 2240 0 0 {name=l164 sig_type=std_logic lab=vss}
T {steering switch} 60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2210 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2240 0 0 {name=l166 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 2270 0 0 {name=l167 sig_type=std_logic lab=h2}
C {lab_pin.sym} 540 2240 0 0 {name=l168 sig_type=std_logic lab=vss}
T {park switch to the dummy} 580 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=M41 l=1u w=42u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=l169 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1020 2240 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 2270 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2240 0 0 {name=l172 sig_type=std_logic lab=vss}
T {node B balance sink, matches the input stage's current on node A} 1100 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M42 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l173 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 2400 0 0 {name=l174 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 2430 0 0 {name=l175 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 2400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {cascode} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M43 l=1u w=42u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l177 sig_type=std_logic lab=e2}
C {lab_pin.sym} 500 2400 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 2430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l180 sig_type=std_logic lab=vss}
T {node B balance sink} 580 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=M44 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l181 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 2400 0 0 {name=l182 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 2430 0 0 {name=l183 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1060 2400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {cascode} 1100 2380 0 0 0.2 0.2 {}
