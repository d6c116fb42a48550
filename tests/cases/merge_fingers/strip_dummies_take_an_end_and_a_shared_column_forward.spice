* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=40.5p ps=310.2u w=2u l=1.2u pre_layout=0
X1 Y G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.2u pre_layout=0
X2 Y G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.2u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1.2u pre_layout=0
.ends cell
