* cerise-flash slice

.include comparator.spice
.include latch.spice

.subckt slice VDD VSS VIN VBIAS TAPLO TAP CLKL CLKLB EQ T TB

* ladder segment k, about 100 ohm so that the reference ladder draws 100 uA
xr1 TAPLO TAP VSS rppd w=4u l=1.3u

* tap decoupling over the slice: 2.06 pF of MIM (1.5 fF/um2 and 0.04 fF/um of edge), TAP on
* the top plate and VSS on the bottom plate, which shields the slice's wiring from TAP
* Every VIN step moves the pair's common source, and M1's gate capacitance carries it
* onto the tap, about half the step. With the ladder's 800 ohm at mid-scale the taps
* were still up to 71 mV off at the next strobe. 1 pF left 12 mV, 2 pF leaves under
* 9 mV (agreement sine, typical, schematic).
xc1 TAP VSS cap_cmim w=84.4u l=16.2u

xcmp VDD VSS VIN TAP VBIAS EQ out ref comparator
xlat VDD VSS out ref CLKL CLKLB T TB latch

.ends slice
