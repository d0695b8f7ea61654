v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=TAIL}
C {opin.sym} -200 -360 0 0 {name=p3 lab=NB}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=BIAS_EN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=CORE_EN}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {local complement on AVDD} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l12 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 240 0 0 0 {name=l13 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 280 -30 0 1 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 0 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 540 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l20 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 760 0 0 0 {name=l21 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 800 -30 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 0 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 0 0 0 {name=l25 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 1060 30 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {opens IREF in sleep, under 30 mV drop at 50 uA} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l28 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 0 0 0 {name=l29 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 1320 -30 0 1 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1320 0 0 1 {name=l31 sig_type=std_logic lab=AVDD}
T {completes the gate near the rail} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=bias_b}
C {lab_pin.sym} 20 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {holds NB low in sleep} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MD l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l36 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 200 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {two unit fingers at 25 uA each, same L as every mirror output} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MT l=0.2u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 200 0 0 {name=l41 sig_type=std_logic lab=NT}
C {lab_pin.sym} 540 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {64 unit fingers, wide so the stack current sets the tail near 0.7 mA at typical} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l44 sig_type=std_logic lab=NB}
C {lab_pin.sym} 760 200 0 0 {name=l45 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 800 230 0 1 {name=l46 sig_type=std_logic lab=NT}
C {lab_pin.sym} 800 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {passes NB to the tail at core_en} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l48 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1020 200 0 0 {name=l49 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 1060 170 0 1 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 200 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l52 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1280 200 0 0 {name=l53 sig_type=std_logic lab=core_b}
C {lab_pin.sym} 1320 230 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {holds the tail off until core_en} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l56 sig_type=std_logic lab=nbst}
C {lab_pin.sym} -20 400 0 0 {name=l57 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 370 0 1 {name=l58 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 400 0 1 {name=l59 sig_type=std_logic lab=AVDD}
T {charges the boost capacitor to AVDD in sleep} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l60 sig_type=std_logic lab=nbst}
C {lab_pin.sym} 260 430 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {150 fF, shares charge with about 250 fF of gates on NB} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l62 sig_type=std_logic lab=nbst}
C {lab_pin.sym} 500 400 0 0 {name=l63 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 540 430 0 1 {name=l64 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 400 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {dumps the boost charge onto NB at bias_en} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l66 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 760 400 0 0 {name=l67 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 800 370 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 400 0 1 {name=l69 sig_type=std_logic lab=AVDD}
T {charges the tail boost capacitor until core_en} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CT model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l70 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 1040 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {75 fF, lifts the tail gate so NB dips little at core_en} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MB4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l72 sig_type=std_logic lab=ntst}
C {lab_pin.sym} 1280 400 0 0 {name=l73 sig_type=std_logic lab=CORE_EN}
C {lab_pin.sym} 1320 430 0 1 {name=l74 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1320 400 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {dumps the charge onto the tail gate at core_en} 1340 440 0 0 0.2 0.2 {}
