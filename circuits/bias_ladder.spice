* cerise-flash bias ladder

.subckt bias_ladder VDD VSS VB0 VB1 VB2 VB3 VB4 VB5

* diode: 232 fingers of 2 um by 1 um, so VB5 gives each of the 14 fingers of M5 a 232nd of
* the string current; code 101 runs near 1.8 uA because the converter's fixed power sets the 3x ratio
xmb VB5 VB5 VDD VDD sg13_lv_pmos w=464u l=1u ng=232 as=79.56p ad=78.88p ps=83.56u pd=78.88u

* tap steps for about 53, 22, 12, 6.4, 3.5 and 1.8 uA in M5 at typical
xr5 VB5 VB4 VSS rppd w=2u l=6.3u
xr4 VB4 VB3 VSS rppd w=2u l=7.2u
xr3 VB3 VB2 VSS rppd w=2u l=8.7u
xr2 VB2 VB1 VSS rppd w=2u l=10.7u
xr1 VB1 VB0 VSS rppd w=2u l=21.5u

* foot: sets the string current, split into four equal segments
xr0a VB0 foot1 VSS rppd w=2u l=41.1u
xr0b foot1 foot2 VSS rppd w=2u l=41.1u
xr0c foot2 foot3 VSS rppd w=2u l=41.1u
xr0d foot3 VSS VSS rppd w=2u l=41.1u

.ends bias_ladder
