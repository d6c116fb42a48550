* cerise-flash power with codes 000 and 101, 250 MS/s

.include benches/cerise_flash_split.inc
.param b0=0 b1=0 b2=0

* supply, one ammeter for each block, and the references with theirs
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vmclk vdd vddclk 0
vmbias vdd vddbias 0
vmslice vdd vddslice 0
vmenc vdd vddenc 0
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

xadc vddclk vddbias vddslice vddenc 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash_split

cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f

.option klu rshunt=1e12
.save v(vdd) v(vrefp) v(vrefn) i(vmclk) i(vmbias) i(vmslice) i(vmenc) i(vmrp) i(vmrn)

.control
* code 000: three warm-up cycles, then 24 samples
tran 50p 110n
let pclk = v(vdd) * i(vmclk)
let pbias = v(vdd) * i(vmbias)
let pslice = v(vdd) * i(vmslice)
let penc = v(vdd) * i(vmenc)
let pref = v(vrefp) * i(vmrp) + v(vrefn) * i(vmrn)
let ptot = pclk + pbias + pslice + penc + pref
meas tran p000 avg ptot from=14n to=110n
meas tran c000 avg pclk from=14n to=110n
meas tran b000 avg pbias from=14n to=110n
meas tran s000 avg pslice from=14n to=110n
meas tran e000 avg penc from=14n to=110n
meas tran r000 avg pref from=14n to=110n
let p000mw = 1000 * p000
let c000mw = 1000 * c000
let b000mw = 1000 * b000
let s000mw = 1000 * s000
let e000mw = 1000 * e000
let r000mw = 1000 * r000
echo "power_code000_mw = $&p000mw"
echo "clock_code000_mw = $&c000mw"
echo "bias_code000_mw = $&b000mw"
echo "slices_code000_mw = $&s000mw"
echo "encoder_code000_mw = $&e000mw"
echo "references_code000_mw = $&r000mw"

* keep the figure as a string, because the next run starts a new plot
set p000 = $&p000

* code 101
alterparam b0 = 1
alterparam b2 = 1
reset
tran 50p 110n
let pclk = v(vdd) * i(vmclk)
let pbias = v(vdd) * i(vmbias)
let pslice = v(vdd) * i(vmslice)
let penc = v(vdd) * i(vmenc)
let pref = v(vrefp) * i(vmrp) + v(vrefn) * i(vmrn)
let ptot = pclk + pbias + pslice + penc + pref
meas tran p101 avg ptot from=14n to=110n
meas tran c101 avg pclk from=14n to=110n
meas tran b101 avg pbias from=14n to=110n
meas tran s101 avg pslice from=14n to=110n
meas tran e101 avg penc from=14n to=110n
meas tran r101 avg pref from=14n to=110n

let p101mw = 1000 * p101
let c101mw = 1000 * c101
let b101mw = 1000 * b101
let s101mw = 1000 * s101
let e101mw = 1000 * e101
let r101mw = 1000 * r101
let ratio = $p000 / p101
echo "power_code101_mw = $&p101mw"
echo "clock_code101_mw = $&c101mw"
echo "bias_code101_mw = $&b101mw"
echo "slices_code101_mw = $&s101mw"
echo "encoder_code101_mw = $&e101mw"
echo "references_code101_mw = $&r101mw"
echo "ratio_000_101 = $&ratio"
.endc

.end
