* cerise-flash latch

.subckt latch VDD VSS IN REF CLKL CLKLB T TB

* first stage, precharged high while CLKL is low; small tail for a longer integration
* The input pair is 1.04 um2 each (4u/0.26u), because its mismatch was the latch's
* largest share of the offset (1.48 mV at the input with 2u/0.26u). A 4u/0.5u pair
* dragged OUT harder during the pulse.
xmt1 t1 CLKL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1 dn IN t1 VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmi2 dp REF t1 VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmr1 dn CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 dp CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, held low by dn and dp during reset
* The tail and the cross-coupled PMOS are half their first width. Their crowbar
* current while the stage regenerates was the largest switching term of the slice
* (about 0.3 mW over 31 slices at every code). With l=0.26u as well, the
* latch missed its decision at the slow corner on the drawn slice.
xmt2 t2 CLKLB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa op on t2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb on op t2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmna op on VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb on op VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa op dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxb on dp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inverters give op and on equal loads; an SR gate on them biased the decision by its own state
xb1 opb op VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb2 opb op VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb3 onb on VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb4 onb on VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR hold for the whole cycle: T = nand(opb, TB), TB = nand(onb, T)
xs1 T opb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2 T TB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3 T opb n1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs4 n1 TB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs5 TB onb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs6 TB T VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs7 TB onb n2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs8 n2 T VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends latch
