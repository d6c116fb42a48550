* cerise-flash comparator headroom at taps 1 and 31, code 000

.include circuits/comparator.spice

* supply, and the bias at code 000 with the decoupling of the top level
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
xbl vdd 0 vb0 vb1 vb2 vb3 vb4 vb5 bias_ladder
xbm vdd 0 code0 code1 code2 vb0 vb1 vb2 vb3 vb4 vb5 vbias bias_mux
xcdec vbias vdd cap_cmim w=50u l=50u

* comparator tracking with VIN on its tap
vtap tap 0 0.11
xcmp vdd 0 tap tap vbias 0 out ref comparator
cout out 0 10f
cref ref 0 10f

.control
* margin of VDS over the saturation voltage of the tail, the pair and the cascode
* The comparator is included, not a listed cell, so its devices keep their names.
alter vtap dc = 0.11
op
let tail = 1000 * (@n.xcmp.xm5.nsg13_lv_pmos[vds] - @n.xcmp.xm5.nsg13_lv_pmos[vdss])
let pair = 1000 * (@n.xcmp.xm2.nsg13_lv_pmos[vds] - @n.xcmp.xm2.nsg13_lv_pmos[vdss])
let cascode = 1000 * (@n.xcmp.xmc.nsg13_lv_pmos[vds] - @n.xcmp.xmc.nsg13_lv_pmos[vdss])
echo "tail_margin_tap1_mv = $&tail"
echo "pair_margin_tap1_mv = $&pair"
echo "cascode_margin_tap1_mv = $&cascode"
set low1 = $&tail
set low2 = $&pair
set low3 = $&cascode

alter vtap dc = 0.41
op
let tail = 1000 * (@n.xcmp.xm5.nsg13_lv_pmos[vds] - @n.xcmp.xm5.nsg13_lv_pmos[vdss])
let pair = 1000 * (@n.xcmp.xm2.nsg13_lv_pmos[vds] - @n.xcmp.xm2.nsg13_lv_pmos[vdss])
let cascode = 1000 * (@n.xcmp.xmc.nsg13_lv_pmos[vds] - @n.xcmp.xmc.nsg13_lv_pmos[vdss])
echo "tail_margin_tap31_mv = $&tail"
echo "pair_margin_tap31_mv = $&pair"
echo "cascode_margin_tap31_mv = $&cascode"

* smallest of the six
let margins = vector(6)
let margins[0] = $low1
let margins[1] = $low2
let margins[2] = $low3
let margins[3] = tail
let margins[4] = pair
let margins[5] = cascode
let worst = vecmin(margins)
echo "headroom_mv = $&worst"
.endc

.end
