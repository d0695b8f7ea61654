v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=LP}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=LN}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=HOLD}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=NS}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {first-cut size, its gate capacitance shortens the line} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=LN}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches MN1} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=LN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=LP}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {sets the line common mode at AVDD - Vsg, 56 um for start-up gain at ss and 85 C} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {matches MP1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CC1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1600 30 0 1 {name=l18 sig_type=std_logic lab=GP}
T {390 fF, seven times the NMOS gate, for start-up gain at ss and 85 C} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2000 30 0 1 {name=l20 sig_type=std_logic lab=GN}
T {matches CC1} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RB1 model=rppd w=0.5u l=19u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2400 30 0 1 {name=l22 sig_type=std_logic lab=VBN}
T {10 kohm, 16 Rp, under 2% of the tank Q} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RB2 model=rppd w=0.5u l=19u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l23 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2800 30 0 1 {name=l24 sig_type=std_logic lab=VBN}
T {matches RB1} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MH1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {passes VBN at slow, where MH3 is off} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MH2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {matches MH1} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=GP}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {passes VBN while it is still low after bias_en} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches MH3} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {local complement on AVDD} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2020 330 0 1 {name=l47 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MS l=0.3u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l49 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2380 300 0 0 {name=l50 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2420 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {24 mirror units, 0.6 mA from LP alone until core_en} 2440 340 0 0 0.2 0.2 {}
