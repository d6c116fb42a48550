* cerise-flash comparator offset, one slice

.include circuits/cerise_flash.spice
.param code=0
.param period=4n
.param vofs=0

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* tap at mid-range and the tap below it
vtp tap_src 0 0.26
rtp tap_src tap 10
vtl taplo_src 0 0.25
rtl taplo_src taplo 10

* clock through 50 ohm, rising edges at period/2 + k period
vclk clk_src 0 pulse(0 {vdd} {period/2-0.05n} 0.1n 0.1n {period/2-0.1n} {period})
rclk clk_src clk 50
xclk vdd 0 clk clkl clklb pre eval clkr eq clock_driver

* bias from the code parameter, with the decoupling of the top level
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*floor(code/4)}
xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux
xcdec vbias vdd cap_cmim w=50u l=50u

* the period as a node, for the control section
vper per 0 {period}

* input 100 mV above the tap for the first cycle, so that the latch starts high,
* then at vofs from the tap's source
vin vin_src 0 pwl(0 0.36 {period} 0.36 {period+0.2n} {0.26+vofs})
rin vin_src vin 50

xdut vdd 0 vin vbias taplo tap clkl clklb eq t tb slice
ct t 0 4f
ctb tb 0 4f

.option klu
.save v(t) v(tap) v(vdd) v(per)

.control
* read the tap and the period, then bisect the input over +-64 mV around the
* tap; each probe runs one cycle 100 mV above the tap and three at the probe
* level, and reads the last two decisions, because the first decision after a
* 100 mV step still carries a few mV of the step
op
let tapnow = v(tap)
set tapv = $&tapnow
let supply = v(vdd)
set supply = $&supply
let stop = 4 * v(per)
let first = 2.9 * v(per)
let second = 3.9 * v(per)
let step = v(per) / 40
set stop = $&stop
set first = $&first
set second = $&second
set step = $&step
set low = -0.064
set high = 0.064
set splits = ( )

repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam vofs = $middle
  reset
  tran $step $stop
  meas tran early find v(t) at=$first
  meas tran late find v(t) at=$second

  * a latch that stays where the first cycle left it ends at the range's edge;
  * probes whose two decisions differ are checked against the trip below
  if (early > $supply / 2) <> (late > $supply / 2)
    set splits = ( $splits $middle )
  end
  if late > $supply / 2
    set high = $middle
  else
    set low = $middle
  end
end

* report only a trip inside the range, and only if every probe whose two
* decisions differ lies within 1 mV of it
let center = ($low + $high) / 2
let far = 0
foreach level $splits
  if abs($level - center) > 0.001
    let far = 1
  end
end
if far > 0
  echo "offset: two decisions differ more than 1 mV from the trip, no figure"
else
  if abs(center) > 0.063
    echo "offset: trip at the edge of the +-64 mV range, no figure"
  else
    let offset = 1000 * (0.26 + center - $tapv)
    echo "offset_mv = $&offset"
  end
end
.endc

.end
