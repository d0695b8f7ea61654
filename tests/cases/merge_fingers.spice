* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.2p ps=1.2u
+ w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=1u l=0.13u pre_layout=0
X6 A G VDD VDD sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X7 A B cap_cmim l=5u w=5u
C0 A VSS 1.5f
C1 A B 0.2f
.ends cell
