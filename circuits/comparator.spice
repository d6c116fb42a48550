* cerise-flash comparator

.subckt comparator VDD VSS INP INN VBIAS EQ OUT REF

* tail in 2 um fingers like the bias diode; 53 uA at code 000 and typical
xm5 s VBIAS VDD VDD sg13_lv_pmos w=28u l=1u ng=14 as=5.44p ad=4.76p ps=9.44u pd=4.76u

* copy of the tail into node b, M7/M5 = 1/2
xm7 x VBIAS VDD VDD sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=6.72u pd=6.72u

* cascode with its gate on the tap holds x 40 to 55 mV above s, so M7 sees nearly
* the drain voltage of M5 at every tap; half the width of M1 keeps b light
xmc b INN x x sg13_lv_pmos w=20u l=0.5u ng=10 as=4.08p ad=3.4p ps=8.08u pd=3.4u

* input pair in its own n-well tied to s, wide for weak inversion and 1 mV of pair offset
xm1 n3 INN s s sg13_lv_pmos w=40u l=0.5u ng=20 as=7.48p ad=6.8p ps=11.5u pd=6.8u
xm2 a INP s s sg13_lv_pmos w=40u l=0.5u ng=20 as=7.48p ad=6.8p ps=11.5u pd=6.8u

* diode loads: 19 um2 for M4/M6 matching; longer would lift node a out of the
* pair's headroom at tap 1 and fast, and slow node a past the track time
xm3 n3 n3 VSS VSS sg13_lv_nmos w=16u l=1.2u ng=8 as=3.4p ad=2.72p ps=7.4u pd=2.72u
xm4 a a VSS VSS sg13_lv_nmos w=16u l=1.2u ng=8 as=3.4p ad=2.72p ps=7.4u pd=2.72u

* gain stage: M6/M4 = 1 = 2 M7/M5, so i6 = i7 at balance
xm6 b a VSS VSS sg13_lv_nmos w=16u l=1.2u ng=8 as=3.4p ad=2.72p ps=7.4u pd=2.72u

* source follower into the latch at an eighth of the tail current
xm8 OUT VBIAS VDD VDD sg13_lv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm9 VSS b OUT VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u

* latch reference: the same follower on node a, because b balances at a
xm8r REF VBIAS VDD VDD sg13_lv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm9r VSS a REF VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u

* reset while EQ is high: a to n3 and b to a, so that no decision remembers the last
* xme1 holds a and n3 within about 15 mV at slow while the pair steers its whole current.
xme1 a EQ n3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme2 b EQ a VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummies on EQB take back the charge that the switches release
* xmd3 is a third of xme2 rather than a half: that balanced the margins of the
* two step directions in the delay bench at all three corners.
xmd1 a EQB a VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 n3 EQB n3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3 b EQB b VSS sg13_lv_nmos w=0.7u l=0.13u as=0.24p ad=0.24p ps=2.08u pd=2.08u
xmd4 a EQB a VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* local EQB, so that the dummies switch within a gate delay of the switches
xmqn EQB EQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqp EQB EQ VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
