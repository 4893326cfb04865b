v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vbp}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vcas}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 50 uA sets 2.5 uA per um at l=1u for low tail saturation voltage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R0 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=vbn}
T {isolates vbn from the pin} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C0 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2.4 pF with R0 filters vbn, whose ripple moves every tail current} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l12 sig_type=std_logic lab=vss}
T {copies 100 uA into the PMOS reference to charge the load gates fast} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M2 l=3u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 190 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 160 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS reference diode, 0.83 uA per um at l=3u} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 190 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {holds vbp to vdd at 100 MHz} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 350 0 0 {name=l21 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {20 uA for the replica stack} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R1 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=l23 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 520 350 0 0 {name=l24 sig_type=std_logic lab=vcm}
T {cascode gate sits 0.25 V over vcm} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M4 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 320 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 350 0 0 {name=l27 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1060 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica of the gm_res input device at its current density} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R2 w=1u l=66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l29 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 510 0 0 {name=l30 sig_type=std_logic lab=vss}
T {stands in for the tail saturation voltage and swing} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 520 510 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2.4 pF holds vcas to vss against the replica source's coupling from vdd} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=C3 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 510 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2.4 pF holds vcm to vss} 1100 460 0 0 0.2 0.2 {}
