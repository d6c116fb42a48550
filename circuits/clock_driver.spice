* cerise-flash clock driver

.subckt clock_driver VDD VSS CLK CLKL CLKLB PRE EVAL CLKR

* input buffer, sized for the register clock and the delay line behind it
xn1 ckb CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 ckb CLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* register clock, two stages only because D must be valid 0.3 ns after the edge
xn2 CLKR ckb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp2 CLKR ckb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* latch clock, two stages into about 200 fF for 100 ps edges
xn3 ckl CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 ckl CLK VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4 CLKL ckl VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp4 CLKL ckl VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* latch clock complement
* Three stages at a lower fanout than the two of CLKL, so that the edges of
* both lines meet within about 20 ps at every corner.
xn5 lb0 CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp5 lb0 CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn6 lb1 lb0 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp6 lb1 lb0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn7 CLKLB lb1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp7 CLKLB lb1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* delay the precharge start
* Five small inverters put the fall of PRE about 200 ps after CLKR at typical
* and 160 ps at fast, so that the register has captured before the bit lines rise.
xn8 dl1 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp8 dl1 ckb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn9 dl2 dl1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp9 dl2 dl1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn10 dl3 dl2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp10 dl3 dl2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn11 dl4 dl3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp11 dl4 dl3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn12 ckd dl4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp12 ckd dl4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* precharge, PRE = not (CLK and ckd)
* The wide PMOS on CLK ends the precharge straight from the input, because the
* evaluation has to wait for it.
xn13 PRE ckd pn VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn14 pn CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp13 PRE ckd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp14 PRE CLK VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* sense the precharge line
xn15 preb PRE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp15 preb PRE VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* row enable, EVAL = not (CLK or preb)
* EVAL rises only once PRE itself is high, so the footers never fight the
* precharge. The NMOS on CLK is wide so that EVAL is low before CLKR rises.
xn16 EVAL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn17 EVAL preb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp16 en CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp17 EVAL preb en VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* CLKL and CLKLB lines to the 31 latches, about 370 um of Metal2 each at 0.2 fF/um
cw1 CLKL VSS 75f
cw2 CLKLB VSS 75f

.ends clock_driver
