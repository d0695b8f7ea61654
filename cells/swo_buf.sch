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
C {ipin.sym} -200 -300 0 0 {name=p6 lab=EN}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=GP}
T {150 fF, about 7 times the follower input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 30 0 1 {name=l12 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RBP model=rppd w=0.5u l=17u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 30 0 1 {name=l14 sig_type=std_logic lab=VBB}
T {9 kohm, R (Cc + Cin) near 1.5 ns} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RBN model=rppd w=0.5u l=17u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} 780 30 0 1 {name=l16 sig_type=std_logic lab=VBB}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RT model=rppd w=0.5u l=7.5u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1040 30 0 1 {name=l18 sig_type=std_logic lab=VBB}
T {4 kohm over 16 kohm, gates near 0.8 AVDD} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RD model=rppd w=0.5u l=30u body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=vbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=vbot}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {divider off in sleep} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l25 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 260 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {150 fF, AC ground for the bias} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MFP l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 200 0 0 {name=l28 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 230 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 540 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {gm near 15 mS at low Vgs, drives 25 fF of mixer gates} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MFN l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 760 200 0 0 {name=l32 sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 230 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MCP l=0.2u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {40 unit fingers, 1 mA} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MCN l=0.2u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
