* cell, extracted by Magic
+ w=2u
.subckt cell VDD VSS A B G
.ends cell
