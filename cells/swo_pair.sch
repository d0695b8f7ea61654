v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=LP}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=LN}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=CORE_EN}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=LP}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=LN}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {wide for low Vgs, the stack leaves the tail about 0.15 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 sig_type=std_logic lab=LN}
C {lab_pin.sym} 240 0 0 0 {name=l12 sig_type=std_logic lab=LP}
C {lab_pin.sym} 280 30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {matches MN1} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l15 sig_type=std_logic lab=LP}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=LN}
C {lab_pin.sym} 540 -30 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=AVDD}
T {gm near the NMOS gm at equal current} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l19 sig_type=std_logic lab=LN}
C {lab_pin.sym} 760 0 0 0 {name=l20 sig_type=std_logic lab=LP}
C {lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 0 0 1 {name=l22 sig_type=std_logic lab=AVDD}
T {matches MP1} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 1060 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {falling kick into LN, matches MK3} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l27 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 1280 0 0 0 {name=l28 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {fast edge, under 20 ps into 4 fF} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l35 sig_type=std_logic lab=kick}
C {lab_pin.sym} 240 200 0 0 {name=l36 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 280 170 0 1 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 200 0 1 {name=l38 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CKP model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 520 230 0 1 {name=l40 sig_type=std_logic lab=LP}
T {8 fF, rising kick into LP at core_en} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CKN model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l41 sig_type=std_logic lab=kick_b}
C {lab_pin.sym} 780 230 0 1 {name=l42 sig_type=std_logic lab=LN}
T {8 fF, falling kick into LN, keeps the load symmetric} 820 240 0 0 0.2 0.2 {}
