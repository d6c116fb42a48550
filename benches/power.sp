* cerise-flash power with codes 000 and 101, 250 MS/s

.include circuits/cerise_flash.spice
.param b0=0 b1=0 b2=0

* supplies and references, with ammeters at the macro pins
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
vmdd vdd_r vdd 0
vrp vrefp_src 0 0.42
rrp vrefp_src vrefp_r 10
vmrp vrefp_r vrefp 0
vrn vrefn_src 0 0.10
rrn vrefn_src vrefn_r 10
vmrn vrefn_r vrefn 0

* full-scale sine through 50 ohm, 5 cycles in 24 samples
vsrc vin_src 0 sin(0.26 0.16 52.083333meg 2n)
rin vin_src vin 50

* clock through 50 ohm, rising edges at 2 ns + 4 ns k
vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)
rclk clk_src clk 50

vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}

xadc vdd 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash

cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f

.option klu rshunt=1e12
.save v(vdd) v(vrefp) v(vrefn) i(vmdd) i(vmrp) i(vmrn)

.control
* code 000: three warm-up cycles, then 24 samples
tran 50p 110n
let ptot = v(vdd) * i(vmdd) + v(vrefp) * i(vmrp) + v(vrefn) * i(vmrn)
meas tran p000 avg ptot from=14n to=110n
let p000mw = 1000 * p000
echo "power_code000_mw = $&p000mw"

* keep the figure as a string, because the next run starts a new plot
set p000 = $&p000

* code 101
alterparam b0 = 1
alterparam b2 = 1
reset
tran 50p 110n
let ptot = v(vdd) * i(vmdd) + v(vrefp) * i(vmrp) + v(vrefn) * i(vmrn)
meas tran p101 avg ptot from=14n to=110n

let p101mw = 1000 * p101
let ratio = $p000 / p101
echo "power_code101_mw = $&p101mw"
echo "ratio_000_101 = $&ratio"
.endc

.end
