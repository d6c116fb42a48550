* cerise-flash bias ladder

.subckt bias_ladder VDD VSS VB0 VB1 VB2 VB3 VB4 VB5

* diode: ten copies of M5 (same 2 um fingers, L = 1 um), so VB5 gives M5 a tenth of the string current
xmb VB5 VB5 VDD VDD sg13_lv_pmos w=160u l=1u ng=80 as=31p ad=30.4p ps=195u pd=190u

* tap steps for about 30, 19, 12, 7.5, 4.8 and 3 uA in M5 at 30 uA of string current
xr5 VB5 VB4 VSS rppd w=2u l=5.7u
xr4 VB4 VB3 VSS rppd w=2u l=6.5u
xr3 VB3 VB2 VSS rppd w=2u l=8u
xr2 VB2 VB1 VSS rppd w=2u l=9.5u
xr1 VB1 VB0 VSS rppd w=2u l=11.5u

* foot: sets the string current, split into four equal segments
xr0a VB0 foot1 VSS rppd w=2u l=40.2u
xr0b foot1 foot2 VSS rppd w=2u l=40.2u
xr0c foot2 foot3 VSS rppd w=2u l=40.2u
xr0d foot3 VSS VSS rppd w=2u l=40.2u

.ends bias_ladder
