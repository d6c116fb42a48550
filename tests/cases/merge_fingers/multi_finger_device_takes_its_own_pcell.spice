* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=1.52p pd=9.52u as=31p ps=220u w=8u l=0.5u ng=4
X1 A G C VSS sg13_lv_nmos ad=0p pd=0u as=2.12p ps=14.12u w=8u l=0.5u ng=4
.ends cell
