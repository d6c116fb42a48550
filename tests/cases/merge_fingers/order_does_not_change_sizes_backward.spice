* cell, extracted by Magic
.subckt cell VDD VSS A B G
X4 VDD A VDD VDD sg13_lv_pmos ad=0.1p pd=0.5u as=0.25p ps=1.5u w=1u l=0.13u
X3 VDD A VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u
X2 B G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u
X1 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u
.ends cell
