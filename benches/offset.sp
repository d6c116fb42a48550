* cerise-flash comparator offset, one slice

.include circuits/cerise_flash.spice
.param code=0

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* tap at mid-range and the tap below it
vtp tap_src 0 0.26
rtp tap_src tap 10
vtl taplo_src 0 0.25
rtl taplo_src taplo 10

* clock through 50 ohm, rising edges at 2 ns + 4 ns k
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)
rclk clk_src clk 50
xclk vdd 0 clk clkl clklb pre eval clkr clock_driver

* bias from the code parameter, with the decoupling of the top level
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*floor(code/4)}
xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux
xcdec vbias vdd cap_cmim w=50u l=50u

* slow ramp across the tap, 1 mV a cycle from 60 mV below to 60 mV above, wide enough for the low codes
vin vin_src 0 pwl(0 0.20 8n 0.20 488n 0.32)
rin vin_src vin 50

xdut vdd 0 vin vbias taplo tap clkl clklb t tb slice
ct t 0 4f
ctb tb 0 4f

.option klu
.save v(t) v(vin) v(tap) v(clk)

.control
tran 100p 488n

* T rises about 0.5 ns after the edge that first samples VIN above the trip
meas tran tflip when v(t)=0.6 rise=1 from=10n
let edge = 2e-9 + 4e-9 * floor((tflip - 2e-9) / 4e-9)
let before = edge - 4e-9
meas tran vnow find v(vin) at=$&edge
meas tran vprev find v(vin) at=$&before
meas tran vtap find v(tap) at=$&edge
let offset = 1000 * ((vnow + vprev) / 2 - vtap)
echo "offset_mv = $&offset"
.endc

.end
