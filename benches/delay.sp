* cerise-flash comparator delay, 100 mV step with 10 mV overdrive, code 000

.include circuits/cerise_flash.spice
.param vtap=0.26
.param vnow=0.26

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
xclk vdd 0 clk clkl clklb pre eval clkr eq clock_driver

* bias at code 000 with the decoupling of the top level
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux
xcdec vbias vdd cap_cmim w=50u l=50u

* steps at falling edges, each ending 10 mV beyond the tap voltage vnow of this run
* up at 16 ns from 90 mV below, down at 48 ns from 90 mV above
vin vin_src 0 pwl(0 {vnow-0.09} 16n {vnow-0.09} 16.2n {vnow+0.01} 32n {vnow+0.01} 32.2n {vnow+0.09}
+ 48n {vnow+0.09} 48.2n {vnow-0.01} 56n {vnow-0.01})
rin vin_src vin 50

xdut vdd 0 vin vbias taplo tap clkl clklb eq t tb slice
ct t 0 4f
ctb tb 0 4f

.option klu
.save v(xdut.out) v(xdut.ref) v(xdut.xcmp.b) v(xdut.xcmp.a) v(vin) v(tap) v(t) v(vdd)

.control
* find the tap voltage, then set the steps from it
op
let tapdc = v(tap)
set tapv = $&tapdc
alterparam vnow = $&tapdc
reset
tran 20p 56n

* decision margin: OUT - REF in the direction of the overdrive
let margin_up = v(xdut.out) - v(xdut.ref)
let margin_down = v(xdut.ref) - v(xdut.out)

* the comparator has decided once its margin passes the latch's 1 mV for good;
* the window ends at the strobe, 1.9 ns after the step's midpoint
let window = 1.9
let tup = -1
let tdown = -1
meas tran mup find margin_up at=17.99n
meas tran mdown find margin_down at=49.99n
meas tran tup when margin_up=1m cross=last from=16.1n to=17.99n
meas tran tdown when margin_down=1m cross=last from=48.1n to=49.99n

* the latch's decision after each strobe, which must follow the overdrive
meas tran tafterup find v(t) at=19.5n
meas tran tafterdown find v(t) at=51.5n
meas tran supply find v(vdd) at=19.5n
let rightup = 0
let rightdown = 0
if tafterup > supply / 2
  let rightup = 1
end
if tafterdown < supply / 2
  let rightdown = 1
end

* a wrong decision or a margin short of 1 mV at the strobe reports the window;
* no crossing after the step means the margin stood beyond 1 mV from the step on
let dup = window
let ddown = window
if (mup > 1m) & (rightup > 0)
  let dup = 0
  if tup > 0
    let dup = (tup - 16.1e-9) * 1e9
  end
end
if (mdown > 1m) & (rightdown > 0)
  let ddown = 0
  if tdown > 0
    let ddown = (tdown - 48.1e-9) * 1e9
  end
end
let worst = dup
if ddown > dup
  let worst = ddown
end

* tap and overdrive applied, node b before each step and its distance from balance
meas tran tapup find v(tap) at=17.9n
meas tran tapdown find v(tap) at=49.9n
meas tran vinup find v(vin) at=17.9n
meas tran vindown find v(vin) at=49.9n
meas tran blow find v(xdut.xcmp.b) at=15.9n
meas tran bhigh find v(xdut.xcmp.b) at=47.9n
meas tran aup find v(xdut.xcmp.a) at=17.9n
meas tran adown find v(xdut.xcmp.a) at=49.9n
let odup = 1000 * (vinup - tapup)
let oddown = 1000 * (tapdown - vindown)
let travelup = 1000 * abs(blow - aup)
let traveldown = 1000 * abs(bhigh - adown)
let travel = travelup
if traveldown > travelup
  let travel = traveldown
end
let mupmv = 1000 * mup
let mdownmv = 1000 * mdown

echo "tap_v = $tapv"
echo "overdrive_up_mv = $&odup"
echo "overdrive_down_mv = $&oddown"
echo "delay_up_ns = $&dup"
echo "delay_down_ns = $&ddown"
echo "delay_ns = $&worst"
echo "window_ns = $&window"
echo "margin_up_mv = $&mupmv"
echo "margin_down_mv = $&mdownmv"
echo "decision_up_right = $&rightup"
echo "decision_down_right = $&rightdown"
echo "b_before_up_v = $&blow"
echo "b_before_down_v = $&bhigh"
echo "b_travel_mv = $&travel"
.endc

.end
