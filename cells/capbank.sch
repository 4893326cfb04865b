v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=p}
C {iopin.sym} -300 30 0 0 {name=p2 lab=n}
C {iopin.sym} -300 60 0 0 {name=p3 lab=c0}
C {iopin.sym} -300 90 0 0 {name=p4 lab=c1}
C {iopin.sym} -300 120 0 0 {name=p5 lab=c2}
C {iopin.sym} -300 150 0 0 {name=p6 lab=c3}
C {iopin.sym} -300 180 0 0 {name=p7 lab=c4}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF1 model=cap_cmim w=15.9u l=15.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {fixed part, places the span so that ss_hot and ff_cold fall inside the code range} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CF2 model=cap_cmim w=15.9u l=15.9u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=n}
C {lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {fixed part} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C01 model=cap_cmim w=4.76u l=4.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=p}
C {lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=bp0}
T {unit 34 fF, the span covers every corner with two codes to spare} 1100 -20 0 0 0.2 0.2 {}
T {a bit's units are m copies and share one mismatch draw, each bit and each node's bank draws its own} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C02 model=cap_cmim w=4.76u l=4.76u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 190 0 0 {name=l8 sig_type=std_logic lab=bn0}
T {unit} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M01 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l9 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 500 160 0 0 {name=l10 sig_type=std_logic lab=c0}
C {lab_pin.sym} 540 190 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch, 8 um per unit keeps loss small} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M02 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l13 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 1020 160 0 0 {name=l14 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1060 190 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {switch} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C11 model=cap_cmim w=4.76u l=4.76u m=2 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l17 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 350 0 0 {name=l18 sig_type=std_logic lab=bp1}
T {two units} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=C12 model=cap_cmim w=4.76u l=4.76u m=2 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l19 sig_type=std_logic lab=n}
C {lab_pin.sym} 520 350 0 0 {name=l20 sig_type=std_logic lab=bn1}
T {two units} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M11 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l21 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1020 320 0 0 {name=l22 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {switch} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M12 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l25 sig_type=std_logic lab=bn1}
C {lab_pin.sym} -20 480 0 0 {name=l26 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 510 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l28 sig_type=std_logic lab=vss}
T {switch} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=C21 model=cap_cmim w=4.76u l=4.76u m=4 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l29 sig_type=std_logic lab=p}
C {lab_pin.sym} 520 510 0 0 {name=l30 sig_type=std_logic lab=bp2}
T {four units} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=C22 model=cap_cmim w=4.76u l=4.76u m=4 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l31 sig_type=std_logic lab=n}
C {lab_pin.sym} 1040 510 0 0 {name=l32 sig_type=std_logic lab=bn2}
T {four units} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M21 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l33 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 670 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M22 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l37 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 500 640 0 0 {name=l38 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 670 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=C31 model=cap_cmim w=4.76u l=4.76u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 0 {name=l41 sig_type=std_logic lab=p}
C {lab_pin.sym} 1040 670 0 0 {name=l42 sig_type=std_logic lab=bp3}
T {eight units} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C32 model=cap_cmim w=4.76u l=4.76u m=8 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l43 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 830 0 0 {name=l44 sig_type=std_logic lab=bn3}
T {eight units} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M31 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l45 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 500 800 0 0 {name=l46 sig_type=std_logic lab=c3}
C {lab_pin.sym} 540 830 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l48 sig_type=std_logic lab=vss}
T {switch} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M32 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l49 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1020 800 0 0 {name=l50 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1060 830 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {switch} 1100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C41 model=cap_cmim w=4.76u l=4.76u m=16 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l53 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 990 0 0 {name=l54 sig_type=std_logic lab=bp4}
T {sixteen units} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 960 0 0 {name=C42 model=cap_cmim w=4.76u l=4.76u m=16 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l55 sig_type=std_logic lab=n}
C {lab_pin.sym} 520 990 0 0 {name=l56 sig_type=std_logic lab=bn4}
T {sixteen units} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=M41 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l57 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 1020 960 0 0 {name=l58 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1060 990 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 960 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M42 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l61 sig_type=std_logic lab=bn4}
C {lab_pin.sym} -20 1120 0 0 {name=l62 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1150 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l64 sig_type=std_logic lab=vss}
T {switch} 60 1100 0 0 0.2 0.2 {}
