* cerise-flash ramp, 125 MS/s, code 011

.include circuits/cerise_flash.spice
.include benches/ramp125_vin.inc

* supplies and references
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrp vrefp_src 0 0.42
rrp vrefp_src vrefp 10
vrn vrefn_src 0 0.10
rrn vrefn_src vrefn 10

* input through 50 ohm
rin vin_src vin 50

* clock through 50 ohm, rising edges at 4 ns + 8 ns k
vclk clk_src 0 pulse(0 {vdd} 3.95n 0.1n 0.1n 3.9n 8n)
rclk clk_src clk 50

* bias code 011
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 0

xadc vdd 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash

* output loads
cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f

.option klu rshunt=1e12
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(vin)

.control
tran 100p 794n
wrdata ramp.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc

.end
