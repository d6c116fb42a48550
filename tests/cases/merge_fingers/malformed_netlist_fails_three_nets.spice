* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B sg13_lv_nmos w=2u l=0.5u
.ends cell
