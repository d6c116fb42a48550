* cerise-flash DC trip points of the 31 slices

.include circuits/cerise_flash.spice
.param code=0

* supplies and references
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrp vrefp_src 0 0.42
rrp vrefp_src vrefp 10
vrn vrefn_src 0 0.10
rrn vrefn_src vrefn 10

* input through 50 ohm; clock held low, so the comparators track and EQ stays low
vsrc vin_src 0 0.26
rin vin_src vin 50
vclk clk 0 0

* bias from the code parameter
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*floor(code/4)}

xadc vdd 0 vin vrefp vrefn clk code0 code1 code2 d0 d1 d2 d3 d4 cerise_flash

* the encoder's bit lines float with the clock held, so give them a DC path
.option rshunt=1e12

.control
* trip of slice k: VIN where the follower output meets the latch trip level
dc vsrc 0.09 0.43 0.25m
shell rm -f trips.txt
meas dc trip1 when v(xadc.xs1.out)=v(xadc.xs1.ref) cross=1
echo "1 $&trip1" >> trips.txt
meas dc trip2 when v(xadc.xs2.out)=v(xadc.xs2.ref) cross=1
echo "2 $&trip2" >> trips.txt
meas dc trip3 when v(xadc.xs3.out)=v(xadc.xs3.ref) cross=1
echo "3 $&trip3" >> trips.txt
meas dc trip4 when v(xadc.xs4.out)=v(xadc.xs4.ref) cross=1
echo "4 $&trip4" >> trips.txt
meas dc trip5 when v(xadc.xs5.out)=v(xadc.xs5.ref) cross=1
echo "5 $&trip5" >> trips.txt
meas dc trip6 when v(xadc.xs6.out)=v(xadc.xs6.ref) cross=1
echo "6 $&trip6" >> trips.txt
meas dc trip7 when v(xadc.xs7.out)=v(xadc.xs7.ref) cross=1
echo "7 $&trip7" >> trips.txt
meas dc trip8 when v(xadc.xs8.out)=v(xadc.xs8.ref) cross=1
echo "8 $&trip8" >> trips.txt
meas dc trip9 when v(xadc.xs9.out)=v(xadc.xs9.ref) cross=1
echo "9 $&trip9" >> trips.txt
meas dc trip10 when v(xadc.xs10.out)=v(xadc.xs10.ref) cross=1
echo "10 $&trip10" >> trips.txt
meas dc trip11 when v(xadc.xs11.out)=v(xadc.xs11.ref) cross=1
echo "11 $&trip11" >> trips.txt
meas dc trip12 when v(xadc.xs12.out)=v(xadc.xs12.ref) cross=1
echo "12 $&trip12" >> trips.txt
meas dc trip13 when v(xadc.xs13.out)=v(xadc.xs13.ref) cross=1
echo "13 $&trip13" >> trips.txt
meas dc trip14 when v(xadc.xs14.out)=v(xadc.xs14.ref) cross=1
echo "14 $&trip14" >> trips.txt
meas dc trip15 when v(xadc.xs15.out)=v(xadc.xs15.ref) cross=1
echo "15 $&trip15" >> trips.txt
meas dc trip16 when v(xadc.xs16.out)=v(xadc.xs16.ref) cross=1
echo "16 $&trip16" >> trips.txt
meas dc trip17 when v(xadc.xs17.out)=v(xadc.xs17.ref) cross=1
echo "17 $&trip17" >> trips.txt
meas dc trip18 when v(xadc.xs18.out)=v(xadc.xs18.ref) cross=1
echo "18 $&trip18" >> trips.txt
meas dc trip19 when v(xadc.xs19.out)=v(xadc.xs19.ref) cross=1
echo "19 $&trip19" >> trips.txt
meas dc trip20 when v(xadc.xs20.out)=v(xadc.xs20.ref) cross=1
echo "20 $&trip20" >> trips.txt
meas dc trip21 when v(xadc.xs21.out)=v(xadc.xs21.ref) cross=1
echo "21 $&trip21" >> trips.txt
meas dc trip22 when v(xadc.xs22.out)=v(xadc.xs22.ref) cross=1
echo "22 $&trip22" >> trips.txt
meas dc trip23 when v(xadc.xs23.out)=v(xadc.xs23.ref) cross=1
echo "23 $&trip23" >> trips.txt
meas dc trip24 when v(xadc.xs24.out)=v(xadc.xs24.ref) cross=1
echo "24 $&trip24" >> trips.txt
meas dc trip25 when v(xadc.xs25.out)=v(xadc.xs25.ref) cross=1
echo "25 $&trip25" >> trips.txt
meas dc trip26 when v(xadc.xs26.out)=v(xadc.xs26.ref) cross=1
echo "26 $&trip26" >> trips.txt
meas dc trip27 when v(xadc.xs27.out)=v(xadc.xs27.ref) cross=1
echo "27 $&trip27" >> trips.txt
meas dc trip28 when v(xadc.xs28.out)=v(xadc.xs28.ref) cross=1
echo "28 $&trip28" >> trips.txt
meas dc trip29 when v(xadc.xs29.out)=v(xadc.xs29.ref) cross=1
echo "29 $&trip29" >> trips.txt
meas dc trip30 when v(xadc.xs30.out)=v(xadc.xs30.ref) cross=1
echo "30 $&trip30" >> trips.txt
meas dc trip31 when v(xadc.xs31.out)=v(xadc.xs31.ref) cross=1
echo "31 $&trip31" >> trips.txt
.endc

.end
