* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.01p pd=0.03u as=0.02p ps=0.05u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.04p pd=0.07u as=0.08p ps=0.11u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.16p pd=0.13u as=0.32p ps=0.17u w=2u l=0.5u pre_layout=0
.ends cell
