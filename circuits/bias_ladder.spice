* cerise-flash bias ladder

.subckt bias_ladder VDD VSS VB0 VB1 VB2 VB3 VB4 VB5

* diode: twelve copies of M5 (same 2 um fingers, L = 1 um), so VB5 gives M5 a twelfth of the string current
xmb VB5 VB5 VDD VDD sg13_lv_pmos w=240u l=1u ng=120 as=46.2p ad=45.6p ps=290u pd=286u

* tap steps for about 40, 21, 12, 7.3, 4.3 and 2.5 uA in M5 at 30 uA of string current
xr5 VB5 VB4 VSS rppd w=2u l=6.3u
xr4 VB4 VB3 VSS rppd w=2u l=7.2u
xr3 VB3 VB2 VSS rppd w=2u l=8.7u
xr2 VB2 VB1 VSS rppd w=2u l=10.7u
xr1 VB1 VB0 VSS rppd w=2u l=16.5u

* foot: sets the string current, split into four equal segments
xr0a VB0 foot1 VSS rppd w=2u l=41.1u
xr0b foot1 foot2 VSS rppd w=2u l=41.1u
xr0c foot2 foot3 VSS rppd w=2u l=41.1u
xr0d foot3 VSS VSS rppd w=2u l=41.1u

.ends bias_ladder
