* cerise-flash latch

.subckt latch VDD VSS IN REF CLKL CLKLB T TB

* first stage, precharged high while CLKL is low; small tail for a longer integration
* The input pair is 0.52 um2 each for about 8 mV of latch offset, which the
* comparator's gain of about 4 at the strobe divides down to 2 mV. A 4u/0.5u
* pair halved that but dragged OUT harder during the pulse and cost the 3x
* power ratio.
xmt1 t1 CLKL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1 dn IN t1 VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmi2 dp REF t1 VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmr1 dn CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 dp CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, held low by dn and dp during reset
xmt2 t2 CLKLB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa op on t2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb on op t2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
