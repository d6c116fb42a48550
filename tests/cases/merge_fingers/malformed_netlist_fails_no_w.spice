* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos l=0.5u
.ends cell
