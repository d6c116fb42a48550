* cerise-flash slice

.include comparator.spice
.include latch.spice

.subckt slice VDD VSS VIN VBIAS TAPLO TAP CLKL CLKLB EQ T TB

* ladder segment k, about 100 ohm so that the reference ladder draws 100 uA
xr1 TAPLO TAP VSS rppd w=4u l=1.3u

xcmp VDD VSS VIN TAP VBIAS EQ out ref comparator
xlat VDD VSS out ref CLKL CLKLB T TB latch

.ends slice
