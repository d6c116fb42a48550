* cerise-flash comparator offset, slice as the converter uses it

.include circuits/cerise_flash.spice
.param code=0
.param period=4n
.param vofs=0

xdut vdd 0 vin vbias taplo tap clkl clklb eq t tb slice

.include benches/offset.inc

.end
