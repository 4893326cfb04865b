v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator clock buffer} -300 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -280 0 0 {name=p2 lab=clki}
C {opin.sym} -300 -260 0 0 {name=p3 lab=clkb}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, small load on the 50 Ohm source} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, PMOS twice the NMOS} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clkb path, second stage} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clkb path, second stage} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clkb driver for about 15 fF} 2840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clkb driver} 3540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 30 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 3520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always-on pass gate, stands in for a stage so clki lines up with clkb} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=n3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always-on pass gate, PMOS half} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 230 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 720 170 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clki driver for about 35 fF} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l33 lab=clki}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 1420 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clki driver} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 230 0 0 {name=l37 lab=clki}
C {lab_pin.sym} 2080 200 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 2120 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l40 lab=vdd}
