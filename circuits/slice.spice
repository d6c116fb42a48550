* cerise-flash slice

.include comparator.spice
.include latch.spice

.subckt slice VDD VSS VIN VBIAS TAPLO TAP CLKL CLKLB T TB

* ladder segment k, about 100 ohm so that the reference ladder draws 100 uA
xr1 TAPLO TAP VSS rppd w=4u l=1.3u

xcmp VDD VSS VIN TAP VBIAS out comparator
xlat VDD VSS out CLKL CLKLB T TB latch

* wire from the follower to the latch, about 15 um of Metal2
cw1 out VSS 3f

.ends slice
