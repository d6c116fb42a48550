* cerise-flash comparator

.subckt comparator VDD VSS INP INN VBIAS OUT

* tail, wide so that its saturation voltage leaves 50 mV of margin at tap 31 and slow
xm5 s VBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* copy of the tail into node b, M7/M5 = 1/2
xm7 b VBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* input pair in its own n-well tied to s; 10 um2 each for 1 mV of pair offset
xm1 n3 INN s s sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xm2 a INP s s sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* diode loads, wide enough that node a leaves the pair 50 mV of margin at tap 1 and fast
xm3 n3 n3 VSS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.8u pd=14.3u
xm4 a a VSS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.8u pd=14.3u

* gain stage: M6/M4 = 1 = 2 M7/M5, so i6 = i7 at balance
xm6 b a VSS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.8u pd=14.3u

* clamp reference: m sits one PMOS diode above ground
xmqb m VBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqp VSS VSS m VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clamps on b: the low one an NMOS threshold below m, the high one a threshold above n3
* Both are off within 0.1 V of the trip level, so they leave the gain alone.
xmcn VDD m b VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmch b b n3 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source follower into the latch, a quarter of the tail current
xm8 OUT VBIAS VDD VDD sg13_lv_pmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xm9 VSS b OUT VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

.ends comparator
