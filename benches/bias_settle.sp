* cerise-flash bias settling after a code change

.include circuits/bias_ladder.spice
.include circuits/bias_mux.spice
.include circuits/comparator.spice

* hold the supply and the comparator inputs at DC
vdd vdd 0 {vdd}
vin in 0 0.26

* step the code from 000 to 101 at 0.1 us and back at 1.6 us, with 100 ps edges through 1 kohm
vc0 c0s 0 pwl(0 0 100n 0 100.1n {vdd} 1600n {vdd} 1600.1n 0)
vc1 c1s 0 0
vc2 c2s 0 pwl(0 0 100n 0 100.1n {vdd} 1600n {vdd} 1600.1n 0)
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k

xladder vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xmux vdd 0 c0 c1 c2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux

* decouple VBIAS to VDD as at the top level (3.75 pF)
xcdec vbias vdd cap_cmim w=50u l=50u

* VBIAS routing along the 31 slices, estimated at 0.1 pF
cwire vbias 0 100f

* load VBIAS with every comparator of the converter
xcmp1 vdd 0 in in vbias 0 out1 ref1 comparator
xcmp2 vdd 0 in in vbias 0 out2 ref2 comparator
xcmp3 vdd 0 in in vbias 0 out3 ref3 comparator
xcmp4 vdd 0 in in vbias 0 out4 ref4 comparator
xcmp5 vdd 0 in in vbias 0 out5 ref5 comparator
xcmp6 vdd 0 in in vbias 0 out6 ref6 comparator
xcmp7 vdd 0 in in vbias 0 out7 ref7 comparator
xcmp8 vdd 0 in in vbias 0 out8 ref8 comparator
xcmp9 vdd 0 in in vbias 0 out9 ref9 comparator
xcmp10 vdd 0 in in vbias 0 out10 ref10 comparator
xcmp11 vdd 0 in in vbias 0 out11 ref11 comparator
xcmp12 vdd 0 in in vbias 0 out12 ref12 comparator
xcmp13 vdd 0 in in vbias 0 out13 ref13 comparator
xcmp14 vdd 0 in in vbias 0 out14 ref14 comparator
xcmp15 vdd 0 in in vbias 0 out15 ref15 comparator
xcmp16 vdd 0 in in vbias 0 out16 ref16 comparator
xcmp17 vdd 0 in in vbias 0 out17 ref17 comparator
xcmp18 vdd 0 in in vbias 0 out18 ref18 comparator
xcmp19 vdd 0 in in vbias 0 out19 ref19 comparator
xcmp20 vdd 0 in in vbias 0 out20 ref20 comparator
xcmp21 vdd 0 in in vbias 0 out21 ref21 comparator
xcmp22 vdd 0 in in vbias 0 out22 ref22 comparator
xcmp23 vdd 0 in in vbias 0 out23 ref23 comparator
xcmp24 vdd 0 in in vbias 0 out24 ref24 comparator
xcmp25 vdd 0 in in vbias 0 out25 ref25 comparator
xcmp26 vdd 0 in in vbias 0 out26 ref26 comparator
xcmp27 vdd 0 in in vbias 0 out27 ref27 comparator
xcmp28 vdd 0 in in vbias 0 out28 ref28 comparator
xcmp29 vdd 0 in in vbias 0 out29 ref29 comparator
xcmp30 vdd 0 in in vbias 0 out30 ref30 comparator
xcmp31 vdd 0 in in vbias 0 out31 ref31 comparator

.save v(vbias)

.control
set num_threads=1
tran 1n 3100n 0 2n

* preset every result, so that a failed measure cannot leave a stale value
let vhigh = -1
let vlow = -1
let tup = -1
let tdown = -1

* take the final level of each step, then the last exit from its 1 mV band
meas tran vhigh find v(vbias) at=1595n
meas tran vlow find v(vbias) at=3095n
let devup = abs(v(vbias) - vhigh)
let devdown = abs(v(vbias) - vlow)
meas tran tup when devup=1m cross=last from=100n to=1595n
meas tran tdown when devdown=1m cross=last from=1600n to=3095n

* report only when every measure succeeded
if vhigh > 0 & vlow > 0 & tup > 0 & tdown > 0
  let upus = (tup - 100n) * 1e6
  let downus = (tdown - 1600n) * 1e6
  let worst = upus
  if downus > upus
    let worst = downus
  end
  echo "settle_up_us = $&upus"
  echo "settle_down_us = $&downus"
  echo "settle_us = $&worst"
else
  echo "bias_settle: a measure failed, no figure"
end
.endc

.end
