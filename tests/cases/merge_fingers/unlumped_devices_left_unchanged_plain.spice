* cell, extracted by Magic
.subckt cell VDD VSS A B G
X23 xlat_dn out xlat_t1 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X90 xlat_t1 out xlat_dn VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X38 VDD VBIAS ref VDD sg13_lv_pmos ad=0.595p pd=4.18u as=0.3325p ps=2.13u w=1.75u l=1u pre_layout=0
X59 ref VBIAS VDD VDD sg13_lv_pmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=1u pre_layout=0
X71 xcmp_a EQ xcmp_n3 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X83 xcmp_n3 EQ xcmp_a VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X32 VSS T xlat_n2 VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X13 xlat_opb xlat_op VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends cell
