* cerise-flash comparator delay, 100 mV step with 10 mV overdrive, code 000

.include circuits/cerise_flash.spice
.param vtap=0.26

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* tap and the tap below it, as the ladder sets them
vtp tap_src 0 {vtap}
rtp tap_src tap 100
vtl taplo_src 0 {vtap-0.01}
rtl taplo_src taplo 100

* clock through 50 ohm, falling edges at 4 ns k
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)
rclk clk_src clk 50
xclk vdd 0 clk clkl clklb pre eval clkr clock_driver

* bias at code 000 with the decoupling of the top level
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux
xcdec vbias vdd cap_cmim w=50u l=50u

* steps at falling edges: up at 16 ns from 90 mV below, down at 48 ns from 90 mV above
vin vin_src 0 pwl(0 {vtap-0.09} 16n {vtap-0.09} 16.2n {vtap+0.01} 32n {vtap+0.01} 32.2n {vtap+0.09}
+ 48n {vtap+0.09} 48.2n {vtap-0.01} 56n {vtap-0.01})
rin vin_src vin 50

xdut vdd 0 vin vbias taplo tap clkl clklb t tb slice
ct t 0 4f
ctb tb 0 4f

.option klu
.save v(xdut.out) v(xdut.xlat.vlt) v(xdut.xcmp.b) v(vin)

.control
tran 20p 56n

* a failed measure keeps the -1, so a comparator that never crosses reports the window
let window = 4
let tup = -1
let tdown = -1
meas tran tup when v(xdut.out)=v(xdut.xlat.vlt) rise=1 from=16.1n to=20.1n
meas tran tdown when v(xdut.out)=v(xdut.xlat.vlt) fall=1 from=48.1n to=52.1n
let dup = window
let ddown = window
if tup > 0
  let dup = (tup - 16.1e-9) * 1e9
end
if tdown > 0
  let ddown = (tdown - 48.1e-9) * 1e9
end
let worst = dup
if ddown > dup
  let worst = ddown
end

* node b before each step, to show its clamped travel
meas tran blow find v(xdut.xcmp.b) at=15.9n
meas tran bhigh find v(xdut.xcmp.b) at=47.9n

echo "delay_up_ns = $&dup"
echo "delay_down_ns = $&ddown"
echo "delay_ns = $&worst"
echo "window_ns = $&window"
echo "b_before_up_v = $&blow"
echo "b_before_down_v = $&bhigh"
.endc

.end
