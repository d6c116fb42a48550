* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.38p w=2x l=0.5u
.ends cell
