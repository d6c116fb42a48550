* cell, extracted by Magic
.subckt cell VDD VSS A B G
Cw0 A B 1.0256e-16
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X14 B A VSS rppd l=1.3u w=4u b=0
* wiring capacitance
X1 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw1 A VSS 4.253e-17
X20 A G B VSS sg13_hv_svaricap w=3u l=1u
Rfloat0 net_0_2_1_08 0 1e15
X2 VDD G A VDD sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=3u l=0.5u
Cw2 G VDD 6e-18
.ends cell
