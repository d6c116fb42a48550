* cerise-flash comparator offset, schematic comparator and latch

.include circuits/cerise_flash.spice
.param code=0
.param period=4n
.param vofs=0

* slice on the schematic, because the specification sets mismatch on the schematic
xcmp vdd 0 vin tap vbias eq out ref comparator
xlat vdd 0 out ref clkl clklb t tb latch
xr1 taplo tap 0 rppd w=4u l=1.3u
xc1 tap 0 cap_cmim w=84.4u l=16.2u

.include benches/offset.inc

.end
