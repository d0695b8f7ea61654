v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=LP}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=LN}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=B2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=B3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=B4}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP0 model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=side_a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=side_a0}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=side_b0}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CN0 model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l7 sig_type=std_logic lab=LN}
C {lab_pin.sym} 800 30 0 1 {name=l8 sig_type=std_logic lab=side_b0}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RA0 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 sig_type=std_logic lab=side_a0}
C {lab_pin.sym} 1200 30 0 1 {name=l10 sig_type=std_logic lab=bit0_b}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RB0 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 sig_type=std_logic lab=side_b0}
C {lab_pin.sym} 1600 30 0 1 {name=l12 sig_type=std_logic lab=bit0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 1980 0 0 0 {name=l14 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2020 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPB0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l17 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 2780 0 0 0 {name=l22 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 2820 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPG0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l25 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 3220 -30 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3220 0 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {about 14 fF sets the 4.1 fF unit
step (typical) and the tuning ratio,
well above the MIM minimum of
1.14 um and 1.3 um2. Bottom plate
(c1) faces the switch.} 40 70 0 0 0.2 0.2 {}
T {eight 2 um fingers, because the
bank is the largest loss at code 31 at
ss and 85 C. Wider adds junction to the
empty bank and costs range.} 440 70 0 0 0.2 0.2 {}
T {matches CP0} 840 70 0 0 0.2 0.2 {}
T {rhigh, 24 kohm to the complement.
Shorter makes code 0 lossier than
code 31, longer adds cap. rppd
would carry five times the cap.} 1240 70 0 0 0.2 0.2 {}
T {matches RA0} 1640 70 0 0 0.2 0.2 {}
T {sinks the side nodes through the
bit's two bias resistors, so a code
change settles in about 2 ns
(extracted). Bits scale it with
their resistor count.} 2040 70 0 0 0.2 0.2 {}
T {twice MNB0 for a
mid-rail trip point} 2440 70 0 0 0.2 0.2 {}
T {one switch gate, minimum is
enough. Bits scale it with
their switch count.} 2840 70 0 0 0.2 0.2 {}
T {twice MNG0} 3240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CP1[1:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l29 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 430 0 1 {name=l30 sig_type=std_logic lab=side_a1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MS1[1:0] l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l31 sig_type=std_logic lab=side_a1[1:0]}
C {lab_pin.sym} 380 400 0 0 {name=l32 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 420 430 0 1 {name=l33 sig_type=std_logic lab=side_b1[1:0]}
C {lab_pin.sym} 420 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CN1[1:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=LN}
C {lab_pin.sym} 800 430 0 1 {name=l36 sig_type=std_logic lab=side_b1[1:0]}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RA1[1:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l37 sig_type=std_logic lab=side_a1[1:0]}
C {lab_pin.sym} 1200 430 0 1 {name=l38 sig_type=std_logic lab=bit1_b}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=RB1[1:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l39 sig_type=std_logic lab=side_b1[1:0]}
C {lab_pin.sym} 1600 430 0 1 {name=l40 sig_type=std_logic lab=bit1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l41 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 1980 400 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2020 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPB1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l45 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 2380 400 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2420 370 0 1 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 400 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l49 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2780 400 0 0 {name=l50 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 2820 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MPG1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 430 0 1 {name=l53 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 3180 400 0 0 {name=l54 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 3220 370 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3220 400 0 1 {name=l56 sig_type=std_logic lab=AVDD}
T {2 copies of the bit 0 unit} 40 470 0 0 0.2 0.2 {}
T {2 copies of the bit 0 unit} 440 470 0 0 0.2 0.2 {}
T {2 copies of the bit 0 unit} 840 470 0 0 0.2 0.2 {}
T {2 copies of the bit 0 unit} 1240 470 0 0 0.2 0.2 {}
T {2 copies of the bit 0 unit} 1640 470 0 0 0.2 0.2 {}
T {twice MNB0, four resistors} 2040 470 0 0 0.2 0.2 {}
T {twice MNB1} 2440 470 0 0 0.2 0.2 {}
T {twice MNG0, two switches} 2840 470 0 0 0.2 0.2 {}
T {twice MNG1} 3240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CP2[3:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 830 0 1 {name=l58 sig_type=std_logic lab=side_a2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MS2[3:0] l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l59 sig_type=std_logic lab=side_a2[3:0]}
C {lab_pin.sym} 380 800 0 0 {name=l60 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 830 0 1 {name=l61 sig_type=std_logic lab=side_b2[3:0]}
C {lab_pin.sym} 420 800 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CN2[3:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l63 sig_type=std_logic lab=LN}
C {lab_pin.sym} 800 830 0 1 {name=l64 sig_type=std_logic lab=side_b2[3:0]}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=RA2[3:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l65 sig_type=std_logic lab=side_a2[3:0]}
C {lab_pin.sym} 1200 830 0 1 {name=l66 sig_type=std_logic lab=bit2_b}
C {sg13g2_pr/rhigh.sym} 1600 800 0 0 {name=RB2[3:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l67 sig_type=std_logic lab=side_b2[3:0]}
C {lab_pin.sym} 1600 830 0 1 {name=l68 sig_type=std_logic lab=bit2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNB2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l69 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 1980 800 0 0 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2020 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPB2 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l73 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 2380 800 0 0 {name=l74 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2420 770 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 800 0 1 {name=l76 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l77 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2780 800 0 0 {name=l78 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 2820 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MPG2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 830 0 1 {name=l81 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 3180 800 0 0 {name=l82 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 3220 770 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3220 800 0 1 {name=l84 sig_type=std_logic lab=AVDD}
T {4 copies of the bit 0 unit} 40 870 0 0 0.2 0.2 {}
T {4 copies of the bit 0 unit} 440 870 0 0 0.2 0.2 {}
T {4 copies of the bit 0 unit} 840 870 0 0 0.2 0.2 {}
T {4 copies of the bit 0 unit} 1240 870 0 0 0.2 0.2 {}
T {4 copies of the bit 0 unit} 1640 870 0 0 0.2 0.2 {}
T {four times MNB0,
eight resistors} 2040 870 0 0 0.2 0.2 {}
T {twice MNB2} 2440 870 0 0 0.2 0.2 {}
T {four times MNG0,
four switches} 2840 870 0 0 0.2 0.2 {}
T {twice MNG2} 3240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CP3[7:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l85 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 1230 0 1 {name=l86 sig_type=std_logic lab=side_a3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MS3[7:0] l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l87 sig_type=std_logic lab=side_a3[7:0]}
C {lab_pin.sym} 380 1200 0 0 {name=l88 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 420 1230 0 1 {name=l89 sig_type=std_logic lab=side_b3[7:0]}
C {lab_pin.sym} 420 1200 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CN3[7:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l91 sig_type=std_logic lab=LN}
C {lab_pin.sym} 800 1230 0 1 {name=l92 sig_type=std_logic lab=side_b3[7:0]}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RA3[7:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l93 sig_type=std_logic lab=side_a3[7:0]}
C {lab_pin.sym} 1200 1230 0 1 {name=l94 sig_type=std_logic lab=bit3_b}
C {sg13g2_pr/rhigh.sym} 1600 1200 0 0 {name=RB3[7:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l95 sig_type=std_logic lab=side_b3[7:0]}
C {lab_pin.sym} 1600 1230 0 1 {name=l96 sig_type=std_logic lab=bit3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNB3 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l97 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2020 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPB3 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l101 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2420 1170 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 1200 0 1 {name=l104 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNG3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l105 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 2780 1200 0 0 {name=l106 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 2820 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=MPG3 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l109 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 3180 1200 0 0 {name=l110 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 3220 1170 0 1 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3220 1200 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {8 copies of the bit 0 unit} 40 1270 0 0 0.2 0.2 {}
T {8 copies of the bit 0 unit} 440 1270 0 0 0.2 0.2 {}
T {8 copies of the bit 0 unit} 840 1270 0 0 0.2 0.2 {}
T {8 copies of the bit 0 unit} 1240 1270 0 0 0.2 0.2 {}
T {8 copies of the bit 0 unit} 1640 1270 0 0 0.2 0.2 {}
T {eight times MNB0. Fingers stop at
2.4 um, as each extracts as its own
device. ng must equal the drawn
fingers, because the model takes
the junction areas from w and ng.} 2040 1270 0 0 0.2 0.2 {}
T {twice MNB3} 2440 1270 0 0 0.2 0.2 {}
T {eight times MNG0,
eight switches} 2840 1270 0 0 0.2 0.2 {}
T {twice MNG3} 3240 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CP4[15:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l113 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 1630 0 1 {name=l114 sig_type=std_logic lab=side_a4[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MS4[15:0] l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l115 sig_type=std_logic lab=side_a4[15:0]}
C {lab_pin.sym} 380 1600 0 0 {name=l116 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 420 1630 0 1 {name=l117 sig_type=std_logic lab=side_b4[15:0]}
C {lab_pin.sym} 420 1600 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CN4[15:0] model=cap_cmim w=3.07e-6 l=3.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l119 sig_type=std_logic lab=LN}
C {lab_pin.sym} 800 1630 0 1 {name=l120 sig_type=std_logic lab=side_b4[15:0]}
C {sg13g2_pr/rhigh.sym} 1200 1600 0 0 {name=RA4[15:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l121 sig_type=std_logic lab=side_a4[15:0]}
C {lab_pin.sym} 1200 1630 0 1 {name=l122 sig_type=std_logic lab=bit4_b}
C {sg13g2_pr/rhigh.sym} 1600 1600 0 0 {name=RB4[15:0] w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l123 sig_type=std_logic lab=side_b4[15:0]}
C {lab_pin.sym} 1600 1630 0 1 {name=l124 sig_type=std_logic lab=bit4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MNB4 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l125 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 1980 1600 0 0 {name=l126 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2020 1630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MPB4 l=0.13u w=19.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 1 {name=l129 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 2380 1600 0 0 {name=l130 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2420 1570 0 1 {name=l131 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 1600 0 1 {name=l132 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MNG4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l133 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2780 1600 0 0 {name=l134 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 2820 1630 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1600 0 0 {name=MPG4 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1630 0 1 {name=l137 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 3180 1600 0 0 {name=l138 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 3220 1570 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3220 1600 0 1 {name=l140 sig_type=std_logic lab=AVDD}
T {16 copies of the bit 0 unit} 40 1670 0 0 0.2 0.2 {}
T {16 copies of the bit 0 unit} 440 1670 0 0 0.2 0.2 {}
T {16 copies of the bit 0 unit} 840 1670 0 0 0.2 0.2 {}
T {16 copies of the bit 0 unit} 1240 1670 0 0 0.2 0.2 {}
T {16 copies of the bit 0 unit} 1640 1670 0 0 0.2 0.2 {}
T {16 times MNB0} 2040 1670 0 0 0.2 0.2 {}
T {twice MNB4} 2440 1670 0 0 0.2 0.2 {}
T {16 times MNG0} 2840 1670 0 0 0.2 0.2 {}
T {twice MNG4} 3240 1670 0 0 0.2 0.2 {}
