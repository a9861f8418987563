dac_headroom: V_REG, V_DO and the IBUS voltage at which the full-scale current falls 1%
* ------------------------------------------------------------------------------
* dac_headroom.sp  DAC headroom, dropout threshold and bias currents
* ------------------------------------------------------------------------------
.param vdd=1.8

* Supplies and reference
* Bias and booster have their own supply sources so that each block's current
* can be read.
vvdd   vdd  0 {vdd}
vbias  vdd  vddb 0
vboost vdd  vddo 0
iiref  0 iref 5u

* High range at code 63, trim code 16, output on IBUS
vone   one  0 {vdd}
vzero  zero 0 0
vibus  ibus 0 0.7
vtest  test 0 0.6

xbias  vddb 0 iref vpt vpb vb_lo vb_hi vreg vdo zero one
+ one zero zero zero zero one zero zero zero zero vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum one zero
+ zero zero zero zero zero zero one one one one one one yb_dac
xboost vddo 0 vpb vreg sum cg one zero yb_booster

.control
set num_threads=1
optran 1 1 1 0 0 0

* Bias currents at IBUS 0.7 V
op
let bias_ua  = 1e6 * i(vbias)
let boost_ua = 1e6 * i(vboost)
print bias_ua boost_ua

* Levels and 1% point
* IBUS is swept up from 0.2 V, and point 500 is 0.7 V. The 1% point is the
* first voltage at which the current reaches 99% of its value at 0.7 V.
dc vibus 0.2 0.8 0.001
let full_scale_ua = -1e6 * i(vibus)[500]
let vreg_v = v(vreg)[500]
let vdo_v  = v(vdo)[500]
let ratio  = -1e6 * i(vibus) / full_scale_ua
meas dc ibus_1pct_v when ratio=0.99 rise=1
let dropout_margin_v = vdo_v - ibus_1pct_v
print full_scale_ua vreg_v vdo_v dropout_margin_v

* Output characteristic for the datasheet
let ibus_ua = -1e6 * i(vibus)
set wr_singlescale
set wr_vecnames
wrdata headroom.txt ibus_ua
.endc
.end
