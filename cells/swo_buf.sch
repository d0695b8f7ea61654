v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -200 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=NB}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=HOLD}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=EN}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=GP}
T {600 fF, keeps 0.92 of the line swing at the gate within the 54 fF line load} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 30 0 1 {name=l12 sig_type=std_logic lab=GN}
T {matched to CCP so LN sees the same load} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RBP model=rppd w=0.5u l=17u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 30 0 1 {name=l14 sig_type=std_logic lab=VBB}
T {9 kohm, gate mean settles in about 6 ns after HOLD} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RBN model=rppd w=0.5u l=17u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} 780 30 0 1 {name=l16 sig_type=std_logic lab=VBB}
T {matched to RBP} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RT model=rppd w=1u l=1u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1040 30 0 1 {name=l18 sig_type=std_logic lab=VBB}
T {330 ohm top leg, low source impedance while the gates charge} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RD model=rppd w=0.5u l=36u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {19 kohm, VBB near 0.97 AVDD at 60 uA, pulls VBB to VSS in sleep} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l21 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1560 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {300 fF, AC ground for the bias node} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MT l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=AVDD}
T {divider off in sleep, wide for the 1 mA that charges the gates at wake} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MIE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 240 200 0 0 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {EN inverter for MT} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MIE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 230 0 1 {name=l33 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 200 0 1 {name=l34 sig_type=std_logic lab=AVDD}
T {EN inverter for MT} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MIH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l35 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 760 200 0 0 {name=l36 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 800 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {HOLD inverter for MHP and MHN} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MIH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1060 200 0 1 {name=l42 sig_type=std_logic lab=AVDD}
T {HOLD inverter for MHP and MHN} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MHP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l43 sig_type=std_logic lab=VBB}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 400 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {passes VBB near AVDD, charges CCP within HOLD at slow} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MHN l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l47 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 240 400 0 0 {name=l48 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 280 430 0 1 {name=l49 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 400 0 1 {name=l50 sig_type=std_logic lab=AVDD}
T {matched to MHP} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MHPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l51 sig_type=std_logic lab=GP}
C {lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 540 430 0 1 {name=l53 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 540 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {lifts the gate from VSS while VBB is still low} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MHNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l55 sig_type=std_logic lab=GN}
C {lab_pin.sym} 760 400 0 0 {name=l56 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 800 430 0 1 {name=l57 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 800 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {matched to MHPN} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MFP l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {13.8 mS at 1.45 mA, wider raises the line load faster than the gain} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MFN l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 600 0 0 {name=l64 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 630 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {matched to MFP} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MCP l=0.3u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 600 0 0 {name=l68 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {48 unit fingers, 24 times the diode, keeps the buffer under 3 mA at tt} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MCN l=0.3u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 760 600 0 0 {name=l72 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 630 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {matched to MCP} 820 640 0 0 0.2 0.2 {}
