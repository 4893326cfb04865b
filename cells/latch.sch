v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with Q-step hysteresis and retiming flip-flop} -300 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=clkb}
C {opin.sym} -300 -220 0 0 {name=p5 lab=q}
C {opin.sym} -300 -200 0 0 {name=p6 lab=qb}
C {ipin.sym} -300 -190 0 0 {name=p9 lab=test}
C {ipin.sym} -300 -185 0 0 {name=p10 lab=boost}
C {ipin.sym} -300 -170 0 0 {name=p11 lab=vbn}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail, as wide as the pair for a quick start of the discharge} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, small input load on the preamp, 4u x 0.13u} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matched to M2} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regenerative NMOS, half the input pair} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=outa}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regenerative NMOS, matched to M4} 2840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=outb}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=outa}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regenerative PMOS} 3540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 30 0 0 {name=l21 lab=outa}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 3520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regenerative PMOS, matched to M6} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=outb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=outa}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset, recovers within half a period} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 230 0 0 {name=l29 lab=outa}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 720 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 230 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1420 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {internal reset, removes memory of the last decision} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 230 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 2080 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 2120 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {internal reset} 2840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 230 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 2780 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 2820 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2820 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, small so it adds little load to the regenerating node} 3540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 170 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 3480 200 0 0 {name=l46 lab=outa}
C {lab_pin.sym} 3520 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3520 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, PMOS twice the NMOS} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=xa}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, matched to M12} 740 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 0 {name=l53 lab=xb}
C {lab_pin.sym} 680 400 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 720 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, matched to M13} 1440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 430 0 0 {name=l57 lab=xb}
C {lab_pin.sym} 1380 400 0 0 {name=l58 lab=outb}
C {lab_pin.sym} 1420 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down, drives the flip-flop input} 2140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 0 {name=l61 lab=decb}
C {lab_pin.sym} 2080 400 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 2120 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down} 2840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 0 {name=l65 lab=decb}
C {lab_pin.sym} 2780 400 0 0 {name=l66 lab=dec}
C {lab_pin.sym} 2820 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=M18 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR stack, three times the NMOS for two in series} 3540 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 430 0 0 {name=l69 lab=decb}
C {lab_pin.sym} 3480 400 0 0 {name=l70 lab=dec}
C {lab_pin.sym} 3520 370 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 3520 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR stack} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=pa}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down, mirror of M16} 740 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 570 0 0 {name=l77 lab=dec}
C {lab_pin.sym} 680 600 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 720 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down} 1440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 0 {name=l81 lab=dec}
C {lab_pin.sym} 1380 600 0 0 {name=l82 lab=decb}
C {lab_pin.sym} 1420 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M22 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR stack} 2140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 0 {name=l85 lab=dec}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=decb}
C {lab_pin.sym} 2120 570 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 2120 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M23 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR stack} 2840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 630 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=xb}
C {lab_pin.sym} 2820 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2820 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master gate, open while clk is low} 3540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 570 0 0 {name=l93 lab=dec}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 3520 630 0 0 {name=l95 lab=Pm}
C {lab_pin.sym} 3520 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master gate, PMOS half} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=dec}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=Pm}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master inverter, drives the output stage through the slave gate} 740 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 0 {name=l101 lab=Pmb}
C {lab_pin.sym} 680 800 0 0 {name=l102 lab=Pm}
C {lab_pin.sym} 720 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master inverter, PMOS twice the NMOS} 1440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 830 0 0 {name=l105 lab=Pmb}
C {lab_pin.sym} 1380 800 0 0 {name=l106 lab=Pm}
C {lab_pin.sym} 1420 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master keeper, minimum size} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 770 0 0 {name=l109 lab=Pmf}
C {lab_pin.sym} 2080 800 0 0 {name=l110 lab=Pmb}
C {lab_pin.sym} 2120 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master keeper, minimum size} 2840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 830 0 0 {name=l113 lab=Pmf}
C {lab_pin.sym} 2780 800 0 0 {name=l114 lab=Pmb}
C {lab_pin.sym} 2820 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2820 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while clk is high} 3540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 770 0 0 {name=l117 lab=Pmf}
C {lab_pin.sym} 3480 800 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 3520 830 0 0 {name=l119 lab=Pm}
C {lab_pin.sym} 3520 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, PMOS half} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=Pmf}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=clkb}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=Pm}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave gate, in the launch path, so wider} 740 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 0 {name=l125 lab=Pmb}
C {lab_pin.sym} 680 1000 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 720 1030 0 0 {name=l127 lab=Ps}
C {lab_pin.sym} 720 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave gate, PMOS half} 1440 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1030 0 0 {name=l129 lab=Pmb}
C {lab_pin.sym} 1380 1000 0 0 {name=l130 lab=clkb}
C {lab_pin.sym} 1420 970 0 0 {name=l131 lab=Ps}
C {lab_pin.sym} 1420 1000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave inverter, minimum size} 2140 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 970 0 0 {name=l133 lab=Psb}
C {lab_pin.sym} 2080 1000 0 0 {name=l134 lab=Ps}
C {lab_pin.sym} 2120 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave inverter, minimum size} 2840 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1030 0 0 {name=l137 lab=Psb}
C {lab_pin.sym} 2780 1000 0 0 {name=l138 lab=Ps}
C {lab_pin.sym} 2820 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2820 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave keeper, minimum size} 3540 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 970 0 0 {name=l141 lab=Psf}
C {lab_pin.sym} 3480 1000 0 0 {name=l142 lab=Psb}
C {lab_pin.sym} 3520 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3520 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave keeper, minimum size} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l145 lab=Psf}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=Psb}
C {lab_pin.sym} 20 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while clk is low} 740 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1170 0 0 {name=l149 lab=Psf}
C {lab_pin.sym} 680 1200 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 720 1230 0 0 {name=l151 lab=Ps}
C {lab_pin.sym} 720 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, PMOS half} 1440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1230 0 0 {name=l153 lab=Psf}
C {lab_pin.sym} 1380 1200 0 0 {name=l154 lab=clk}
C {lab_pin.sym} 1420 1170 0 0 {name=l155 lab=Ps}
C {lab_pin.sym} 1420 1200 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MP17 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver for 15 fF and the pin, as wide as the PMOS because s rises late through the slave gate} 2140 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 lab=q}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=Ps}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MP18 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output driver, equal to the NMOS so q and qb cross together} 2840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1230 0 0 {name=l161 lab=q}
C {lab_pin.sym} 2780 1200 0 0 {name=l162 lab=Ps}
C {lab_pin.sym} 2820 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2820 1200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master gate, open while clk is low} 3540 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1170 0 0 {name=l165 lab=decb}
C {lab_pin.sym} 3480 1200 0 0 {name=l166 lab=clkb}
C {lab_pin.sym} 3520 1230 0 0 {name=l167 lab=Nm}
C {lab_pin.sym} 3520 1200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master gate, PMOS half} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1430 0 0 {name=l169 lab=decb}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 20 1370 0 0 {name=l171 lab=Nm}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master inverter, drives the output stage through the slave gate} 740 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1370 0 0 {name=l173 lab=Nmb}
C {lab_pin.sym} 680 1400 0 0 {name=l174 lab=Nm}
C {lab_pin.sym} 720 1430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 720 1400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master inverter, PMOS twice the NMOS} 1440 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1430 0 0 {name=l177 lab=Nmb}
C {lab_pin.sym} 1380 1400 0 0 {name=l178 lab=Nm}
C {lab_pin.sym} 1420 1370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master keeper, minimum size} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1370 0 0 {name=l181 lab=Nmf}
C {lab_pin.sym} 2080 1400 0 0 {name=l182 lab=Nmb}
C {lab_pin.sym} 2120 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master keeper, minimum size} 2840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1430 0 0 {name=l185 lab=Nmf}
C {lab_pin.sym} 2780 1400 0 0 {name=l186 lab=Nmb}
C {lab_pin.sym} 2820 1370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2820 1400 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1400 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while clk is high} 3540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1370 0 0 {name=l189 lab=Nmf}
C {lab_pin.sym} 3480 1400 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 3520 1430 0 0 {name=l191 lab=Nm}
C {lab_pin.sym} 3520 1400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, PMOS half} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 0 {name=l193 lab=Nmf}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=clkb}
C {lab_pin.sym} 20 1570 0 0 {name=l195 lab=Nm}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave gate, in the launch path, so wider} 740 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1570 0 0 {name=l197 lab=Nmb}
C {lab_pin.sym} 680 1600 0 0 {name=l198 lab=clk}
C {lab_pin.sym} 720 1630 0 0 {name=l199 lab=Ns}
C {lab_pin.sym} 720 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave gate, PMOS half} 1440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1630 0 0 {name=l201 lab=Nmb}
C {lab_pin.sym} 1380 1600 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 1420 1570 0 0 {name=l203 lab=Ns}
C {lab_pin.sym} 1420 1600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave inverter, minimum size} 2140 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1570 0 0 {name=l205 lab=Nsb}
C {lab_pin.sym} 2080 1600 0 0 {name=l206 lab=Ns}
C {lab_pin.sym} 2120 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave inverter, minimum size} 2840 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1630 0 0 {name=l209 lab=Nsb}
C {lab_pin.sym} 2780 1600 0 0 {name=l210 lab=Ns}
C {lab_pin.sym} 2820 1570 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2820 1600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1600 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave keeper, minimum size} 3540 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1570 0 0 {name=l213 lab=Nsf}
C {lab_pin.sym} 3480 1600 0 0 {name=l214 lab=Nsb}
C {lab_pin.sym} 3520 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3520 1600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave keeper, minimum size} 40 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1830 0 0 {name=l217 lab=Nsf}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=Nsb}
C {lab_pin.sym} 20 1770 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while clk is low} 740 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1770 0 0 {name=l221 lab=Nsf}
C {lab_pin.sym} 680 1800 0 0 {name=l222 lab=clkb}
C {lab_pin.sym} 720 1830 0 0 {name=l223 lab=Ns}
C {lab_pin.sym} 720 1800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, PMOS half} 1440 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1830 0 0 {name=l225 lab=Nsf}
C {lab_pin.sym} 1380 1800 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 1420 1770 0 0 {name=l227 lab=Ns}
C {lab_pin.sym} 1420 1800 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MN17 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver for 15 fF and the pin, as wide as the PMOS because s rises late through the slave gate} 2140 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1770 0 0 {name=l229 lab=qb}
C {lab_pin.sym} 2080 1800 0 0 {name=l230 lab=Ns}
C {lab_pin.sym} 2120 1830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MN18 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output driver, equal to the NMOS so q and qb cross together} 2840 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1830 0 0 {name=l233 lab=qb}
C {lab_pin.sym} 2780 1800 0 0 {name=l234 lab=Ns}
C {lab_pin.sym} 2820 1770 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2820 1800 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hysteresis steering, sinks from inn after a high decision so the next one favours it} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 0 {name=l237 lab=inn}
C {lab_pin.sym} -20 2000 0 0 {name=l238 lab=dec}
C {lab_pin.sym} 20 2030 0 0 {name=l239 lab=hs}
C {lab_pin.sym} 20 2000 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hysteresis steering, matched to MH1} 740 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1970 0 0 {name=l241 lab=inp}
C {lab_pin.sym} 680 2000 0 0 {name=l242 lab=decb}
C {lab_pin.sym} 720 2030 0 0 {name=l243 lab=hs}
C {lab_pin.sym} 720 2000 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hysteresis on with test} 1440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1970 0 0 {name=l245 lab=hs}
C {lab_pin.sym} 1380 2000 0 0 {name=l246 lab=test}
C {lab_pin.sym} 1420 2030 0 0 {name=l247 lab=he}
C {lab_pin.sym} 1420 2000 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {and off with boost, where the limiter takes the preamp outputs} 2140 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1970 0 0 {name=l249 lab=he}
C {lab_pin.sym} 2080 2000 0 0 {name=l250 lab=boostb}
C {lab_pin.sym} 2120 2030 0 0 {name=l251 lab=ht}
C {lab_pin.sym} 2120 2000 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MH5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hysteresis tail, about 4 uA from vbn, so the trip point moves about 5 mV at node B, several times the ring of the tank's own noise} 2840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1970 0 0 {name=l253 lab=ht}
C {lab_pin.sym} 2780 2000 0 0 {name=l254 lab=vbn}
C {lab_pin.sym} 2820 2030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2820 2000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2000 0 0 {name=MH6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost inverter} 3540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1970 0 0 {name=l257 lab=boostb}
C {lab_pin.sym} 3480 2000 0 0 {name=l258 lab=boost}
C {lab_pin.sym} 3520 2030 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 3520 2000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MH7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost inverter, PMOS twice the NMOS} 40 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2230 0 0 {name=l261 lab=boostb}
C {lab_pin.sym} -20 2200 0 0 {name=l262 lab=boost}
C {lab_pin.sym} 20 2170 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l264 lab=vdd}
