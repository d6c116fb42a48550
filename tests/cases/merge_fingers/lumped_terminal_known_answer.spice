* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.285p pd=1.88u as=14.2p ps=183.6u w=1.5u l=0.13u pre_layout=0
Cw0 A B 1.5e-16
X1 B G A VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 C EQB C VSS sg13_lv_nmos ad=0.238p pd=2.08u as=4.9774p ps=65.36u w=0.7u l=0.13u pre_layout=0
X3 A EQB A VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
.ends cell
