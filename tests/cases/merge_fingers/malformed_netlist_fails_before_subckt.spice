* cell, extracted by Magic
X0 A G B VSS sg13_lv_nmos w=2u l=0.5u
