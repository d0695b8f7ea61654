v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=TAIL}
C {opin.sym} -200 -360 0 0 {name=p3 lab=NB}
C {opin.sym} -200 -340 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 -320 0 0 {name=p5 lab=NS}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=BIAS_EN}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=HOLD}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=CORE_EN}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {local complements on AVDD} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MI7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=core_d}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {local edge for the start sink, the logic edge is too slow to seed} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MI8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=core_d}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {opens IREF in sleep, under 30 mV at 50 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 420 330 0 1 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 820 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds NB low in sleep} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MC l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {pair NMOS density at 50 uA, holds ND near the tail level} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MD l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {two unit fingers, 25 uA each} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MT l=0.3u w=72u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2020 330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {72 unit fingers, ratio 36, 1.75 mA at
typical for start-up gain at ss and 85 C} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CT model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2400 330 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {340 fF, holds the tail node through the class-C pulses} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 2820 330 0 1 {name=l61 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2820 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {passes NB to the tail at core_en} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=NT}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l67 sig_type=std_logic lab=NT}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 420 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {holds the tail off until core_en} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l71 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 600 0 0 {name=l72 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 820 630 0 1 {name=l73 sig_type=std_logic lab=NS}
C {lab_pin.sym} 820 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {passes NB to the start sink until core_en} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l75 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 1220 630 0 1 {name=l77 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1220 600 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {wide, NB is near mid-rail at slow} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l79 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1580 600 0 0 {name=l80 sig_type=std_logic lab=core_d}
C {lab_pin.sym} 1620 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {stops the start sink within 30 ps, the release seeds the oscillation} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=nbst}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=AVDD}
T {charges the NB boost in sleep} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l87 sig_type=std_logic lab=nbst}
C {lab_pin.sym} 2400 630 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {300 fF, brings NB near its level in 1 ns} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l89 sig_type=std_logic lab=nbst}
C {lab_pin.sym} 2780 600 0 0 {name=l90 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 2820 630 0 1 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2820 600 0 1 {name=l92 sig_type=std_logic lab=AVDD}
T {PMOS, so the dump is not cut off a Vth below AVDD} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 900 0 0 {name=l94 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 20 930 0 1 {name=l95 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 20 900 0 1 {name=l96 sig_type=std_logic lab=AVDD}
T {charges the tail gate boost until core_en} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CT2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l97 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 400 930 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {150 fF, brings the tail gate near NB at once} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MB4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l99 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 780 900 0 0 {name=l100 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 820 930 0 1 {name=l101 sig_type=std_logic lab=NT}
C {lab_pin.sym} 820 900 0 1 {name=l102 sig_type=std_logic lab=AVDD}
T {dumps the boost onto the tail gate} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MV1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 900 0 0 {name=l104 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 1220 930 0 1 {name=l105 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1220 900 0 1 {name=l106 sig_type=std_logic lab=AVDD}
T {about 150 ohm, counted in the ratio} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RV1 model=rppd w=1u l=4.6u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l107 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1600 930 0 1 {name=l108 sig_type=std_logic lab=VBN}
T {VBN near 0.78 AVDD, 0.2 mA} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RV2 model=rppd w=1u l=18.5u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2000 930 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {pulls VBN and the pair gates to VSS in sleep} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MV2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2380 900 0 0 {name=l112 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2420 930 0 1 {name=l113 sig_type=std_logic lab=vstop}
C {lab_pin.sym} 2420 900 0 1 {name=l114 sig_type=std_logic lab=AVDD}
T {stiff divider while HOLD, wider kicks VBN at release} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=RV3 model=rppd w=4u l=3.5u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l115 sig_type=std_logic lab=vstop}
C {lab_pin.sym} 2800 930 0 1 {name=l116 sig_type=std_logic lab=VBN}
T {ratio within 15 mV of RV1 and RV2, switches included} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RV4 model=rppd w=4u l=18.5u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 1230 0 1 {name=l118 sig_type=std_logic lab=vsbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MV3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l119 sig_type=std_logic lab=vsbot}
C {lab_pin.sym} 380 1200 0 0 {name=l120 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 420 1230 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {opens the stiff divider after HOLD} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=CV l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l124 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {1.2 pF MOS capacitor, takes the switch charge at release} 840 1240 0 0 0.2 0.2 {}
