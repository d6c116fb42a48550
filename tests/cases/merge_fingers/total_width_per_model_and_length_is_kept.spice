* cell, extracted by Magic
.subckt cell VDD VSS A B G
X0 G B VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw0 G VDD 1e-17
X1 G VSS A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 VDD VDD A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 A VSS A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw3 A A 1e-17
X4 VSS VSS VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X5 VSS B G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X6 VSS G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw6 VSS VSS 1e-17
X7 G A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X8 VSS B VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X9 VSS VDD G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw9 VSS G 1e-17
X10 B A VSS VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X11 G VDD G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X12 B G B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw12 B B 1e-17
X13 A VSS VSS VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X14 VSS VDD VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X15 G VDD A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw15 G A 1e-17
X16 VSS VDD G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X17 A VDD G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X18 VDD A B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw18 VDD B 1e-17
X19 VDD VDD VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X20 VDD VSS G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X21 VDD G VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw21 VDD VDD 1e-17
X22 B B B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X23 VSS B G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X24 VDD VSS G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw24 VDD G 1e-17
X25 VDD VSS VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X26 A VDD VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X27 B VDD B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw27 B B 1e-17
X28 A A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X29 G VSS A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X30 B G G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw30 B G 1e-17
X31 A VDD VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X32 A B A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X33 VDD B VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw33 VDD VSS 1e-17
X34 B VSS A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X35 G VSS G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X36 VSS VSS VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw36 VSS VSS 1e-17
X37 VSS B B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X38 B VSS VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X39 A G VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw39 A VDD 1e-17
X40 VDD G G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X41 B VDD B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X42 VSS VSS A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw42 VSS A 1e-17
X43 A A VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X44 VDD G A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X45 A B B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw45 A B 1e-17
X46 VSS VDD B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X47 B VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X48 A VSS B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw48 A B 1e-17
X49 A G B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X50 VSS G G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X51 G VDD VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw51 G VSS 1e-17
X52 VSS B VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X53 VSS A B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X54 VSS A VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw54 VSS VSS 1e-17
X55 A VSS A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X56 A A VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X57 A VDD G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw57 A G 1e-17
X58 VDD VSS VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X59 VSS G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X60 VDD A VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw60 VDD VDD 1e-17
X61 B VDD A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X62 A B G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X63 VDD B A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw63 VDD A 1e-17
X64 B B VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X65 B G G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X66 A G VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw66 A VSS 1e-17
X67 VDD G VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X68 A B A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X69 A B G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw69 A G 1e-17
X70 VDD B VSS VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X71 A G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X72 G A A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw72 G A 1e-17
X73 A G A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X74 VSS VDD G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X75 A B G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw75 A G 1e-17
X76 G G VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X77 VSS B G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X78 A A A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw78 A A 1e-17
X79 B VDD A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X80 VSS VDD VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X81 B G B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw81 B B 1e-17
X82 A B A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X83 VDD B A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X84 VSS G VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw84 VSS VSS 1e-17
X85 A VDD B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X86 A G G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X87 B A G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw87 B G 1e-17
X88 A G VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X89 VSS B B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X90 A B VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw90 A VDD 1e-17
X91 G G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X92 VSS VDD G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X93 VSS B A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw93 VSS A 1e-17
X94 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X95 A A A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X96 A VDD VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw96 A VDD 1e-17
X97 VSS B VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X98 A VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X99 VDD G A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw99 VDD A 1e-17
X100 B VDD VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X101 G A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X102 G G G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw102 G G 1e-17
X103 A VDD G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X104 VDD G VSS VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X105 VDD A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw105 VDD VSS 1e-17
X106 VDD A G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X107 G VDD B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X108 B VSS G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw108 B G 1e-17
X109 A G B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X110 A B A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X111 VDD G B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw111 VDD B 1e-17
X112 G A G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X113 VDD A B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X114 G G A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw114 G A 1e-17
X115 G VDD G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X116 A G B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X117 VSS G B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw117 VSS B 1e-17
X118 VDD VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X119 A VDD VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X120 VDD A VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw120 VDD VSS 1e-17
X121 VDD G G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X122 VDD B G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X123 A B B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw123 A B 1e-17
X124 VSS B VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X125 B VSS B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X126 G VSS A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw126 G A 1e-17
X127 G VSS B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X128 VDD VDD VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X129 G A VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw129 G VDD 1e-17
X130 B VSS VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X131 B VDD VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X132 A B A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw132 A A 1e-17
X133 VSS VDD A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X134 VDD B A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X135 VSS A VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw135 VSS VDD 1e-17
X136 A B B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X137 B G VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X138 A A G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw138 A G 1e-17
X139 B VSS A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X140 VDD G G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X141 VSS B A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw141 VSS A 1e-17
X142 A A B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X143 A G B VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X144 VDD A G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw144 VDD G 1e-17
X145 B A G VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X146 B G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X147 G G A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw147 G A 1e-17
X148 B VDD VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X149 VDD A B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X150 VDD A A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw150 VDD A 1e-17
X151 G A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X152 B VSS VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X153 G G VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw153 G VDD 1e-17
X154 A G A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X155 VSS B VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X156 A A VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw156 A VDD 1e-17
X157 B G G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X158 B VDD A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X159 A A G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw159 A G 1e-17
X160 VSS G G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X161 G G G VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X162 A B A VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw162 A A 1e-17
X163 VDD G VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X164 B A G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X165 G G VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw165 G VDD 1e-17
X166 VSS B VDD VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X167 A A VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X168 A A G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw168 A G 1e-17
X169 VDD VDD VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X170 VDD VDD VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X171 G G G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw171 G G 1e-17
X172 G B VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X173 B B G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X174 VDD G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw174 VDD B 1e-17
X175 VDD A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X176 VDD G A VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X177 A B VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw177 A VSS 1e-17
X178 VSS B VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X179 A VSS VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X180 G G B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw180 G B 1e-17
X181 A VSS B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X182 G B VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X183 A VDD VSS VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw183 A VSS 1e-17
X184 A VDD VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X185 B VDD G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X186 VDD A G VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw186 VDD G 1e-17
X187 A G B VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X188 B A VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X189 A VDD VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
Cw189 A VSS 1e-17
X190 B A A VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X191 A VSS VSS VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X192 B G G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw192 B G 1e-17
X193 A A VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X194 B A VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X195 A VSS B VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
Cw195 A B 1e-17
X196 VSS B VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X197 A VDD VSS VSS sg13_lv_nmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X198 A B B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw198 A B 1e-17
X199 G A VDD VDD sg13_lv_pmos ad=0.68p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
.ends cell
