* cerise-flash encoder

* one-hot row, ROW = A and B and C
* The rows are static and only change while the footers are off, so small
* devices are enough. The driver sees at most five pull-down gates.
.subckt encoder_row VDD VSS A B C ROW

xn1 nh A s1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 s1 B s2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 s2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 nh A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 nh B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 nh C VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row driver
xn4 ROW nh VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 ROW nh VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* row wire across the five bit lines, about 25 um of Metal1 at 0.2 fF/um
cw1 ROW VSS 5f

.ends encoder_row

* bit line head
.subckt encoder_column VDD VSS BL VG PRE EVAL OUT

* precharge, refills the bit line and its virtual ground within the high phase at slow
xp1 BL PRE VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* half keeper, long and narrow so that one row pull-down overrides it by far
xp2 BL OUT VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense inverter, trip point above mid-rail to catch the discharge early
xn3 OUT BL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 OUT BL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* footer, three times the row device because it also drains the virtual ground
xn4 VG EVAL VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* bit line and virtual ground across the 31 rows, about 370 um of Metal2 each at 0.2 fF/um
* Both are dynamic nodes that float at DC in one clock phase or the other, so an
* operating point of the encoder needs rshunt (1e12 is enough) in the deck.
cw1 BL VSS 74f
cw2 VG VSS 74f

.ends encoder_column

.subckt encoder VDD VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31
+ PRE EVAL CLKR D0 D1 D2 D3 D4

* one-hot rows H_k = T_k TB_k+1 T_k-1, with T_0 and TB_32 tied high (TB1 is not used)
xrow1 VDD VSS T1 TB2 VDD row1 encoder_row
xrow2 VDD VSS T2 TB3 T1 row2 encoder_row
xrow3 VDD VSS T3 TB4 T2 row3 encoder_row
xrow4 VDD VSS T4 TB5 T3 row4 encoder_row
xrow5 VDD VSS T5 TB6 T4 row5 encoder_row
xrow6 VDD VSS T6 TB7 T5 row6 encoder_row
xrow7 VDD VSS T7 TB8 T6 row7 encoder_row
xrow8 VDD VSS T8 TB9 T7 row8 encoder_row
xrow9 VDD VSS T9 TB10 T8 row9 encoder_row
xrow10 VDD VSS T10 TB11 T9 row10 encoder_row
xrow11 VDD VSS T11 TB12 T10 row11 encoder_row
xrow12 VDD VSS T12 TB13 T11 row12 encoder_row
xrow13 VDD VSS T13 TB14 T12 row13 encoder_row
xrow14 VDD VSS T14 TB15 T13 row14 encoder_row
xrow15 VDD VSS T15 TB16 T14 row15 encoder_row
xrow16 VDD VSS T16 TB17 T15 row16 encoder_row
xrow17 VDD VSS T17 TB18 T16 row17 encoder_row
xrow18 VDD VSS T18 TB19 T17 row18 encoder_row
xrow19 VDD VSS T19 TB20 T18 row19 encoder_row
xrow20 VDD VSS T20 TB21 T19 row20 encoder_row
xrow21 VDD VSS T21 TB22 T20 row21 encoder_row
xrow22 VDD VSS T22 TB23 T21 row22 encoder_row
xrow23 VDD VSS T23 TB24 T22 row23 encoder_row
xrow24 VDD VSS T24 TB25 T23 row24 encoder_row
xrow25 VDD VSS T25 TB26 T24 row25 encoder_row
xrow26 VDD VSS T26 TB27 T25 row26 encoder_row
xrow27 VDD VSS T27 TB28 T26 row27 encoder_row
xrow28 VDD VSS T28 TB29 T27 row28 encoder_row
xrow29 VDD VSS T29 TB30 T28 row29 encoder_row
xrow30 VDD VSS T30 TB31 T29 row30 encoder_row
xrow31 VDD VSS T31 VDD T30 row31 encoder_row

* NOR ROM, row k pulls bit line j to its virtual ground when bit j of k is set
* Two fingers put the shared drain on the bit line, which cuts its junction load.
xm1_0 bl0 row1 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm2_1 bl1 row2 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm3_0 bl0 row3 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm3_1 bl1 row3 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm4_2 bl2 row4 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm5_0 bl0 row5 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm5_2 bl2 row5 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm6_1 bl1 row6 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm6_2 bl2 row6 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm7_0 bl0 row7 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm7_1 bl1 row7 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm7_2 bl2 row7 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm8_3 bl3 row8 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm9_0 bl0 row9 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm9_3 bl3 row9 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm10_1 bl1 row10 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm10_3 bl3 row10 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm11_0 bl0 row11 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm11_1 bl1 row11 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm11_3 bl3 row11 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm12_2 bl2 row12 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm12_3 bl3 row12 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm13_0 bl0 row13 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm13_2 bl2 row13 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm13_3 bl3 row13 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm14_1 bl1 row14 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm14_2 bl2 row14 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm14_3 bl3 row14 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm15_0 bl0 row15 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm15_1 bl1 row15 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm15_2 bl2 row15 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm15_3 bl3 row15 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm16_4 bl4 row16 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm17_0 bl0 row17 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm17_4 bl4 row17 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm18_1 bl1 row18 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm18_4 bl4 row18 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm19_0 bl0 row19 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm19_1 bl1 row19 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm19_4 bl4 row19 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm20_2 bl2 row20 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm20_4 bl4 row20 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm21_0 bl0 row21 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm21_2 bl2 row21 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm21_4 bl4 row21 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm22_1 bl1 row22 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm22_2 bl2 row22 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm22_4 bl4 row22 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm23_0 bl0 row23 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm23_1 bl1 row23 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm23_2 bl2 row23 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm23_4 bl4 row23 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm24_3 bl3 row24 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm24_4 bl4 row24 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm25_0 bl0 row25 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm25_3 bl3 row25 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm25_4 bl4 row25 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm26_1 bl1 row26 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm26_3 bl3 row26 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm26_4 bl4 row26 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm27_0 bl0 row27 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm27_1 bl1 row27 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm27_3 bl3 row27 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm27_4 bl4 row27 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm28_2 bl2 row28 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm28_3 bl3 row28 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm28_4 bl4 row28 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm29_0 bl0 row29 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm29_2 bl2 row29 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm29_3 bl3 row29 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm29_4 bl4 row29 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm30_1 bl1 row30 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm30_2 bl2 row30 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm30_3 bl3 row30 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm30_4 bl4 row30 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm31_0 bl0 row31 vg0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm31_1 bl1 row31 vg1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm31_2 bl2 row31 vg2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm31_3 bl3 row31 vg3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm31_4 bl4 row31 vg4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* bit line heads
xcol0 VDD VSS bl0 vg0 PRE EVAL sense0 encoder_column
xcol1 VDD VSS bl1 vg1 PRE EVAL sense1 encoder_column
xcol2 VDD VSS bl2 vg2 PRE EVAL sense2 encoder_column
xcol3 VDD VSS bl3 vg3 PRE EVAL sense3 encoder_column
xcol4 VDD VSS bl4 vg4 PRE EVAL sense4 encoder_column

* output register
xff0 D0 CLKR sense0 VDD VDD VSS sg13g2_dfrbpq_1
xff1 D1 CLKR sense1 VDD VDD VSS sg13g2_dfrbpq_1
xff2 D2 CLKR sense2 VDD VDD VSS sg13g2_dfrbpq_1
xff3 D3 CLKR sense3 VDD VDD VSS sg13g2_dfrbpq_1
xff4 D4 CLKR sense4 VDD VDD VSS sg13g2_dfrbpq_1

* PRE, EVAL and CLKR across the five column heads, about 50 um of Metal2 each
cw1 PRE VSS 10f
cw2 EVAL VSS 10f
cw3 CLKR VSS 10f

.ends encoder
