model_noise: output current noise of the DAC at code 31 of the high range
* ------------------------------------------------------------------------------
* model_noise.sp  DAC output current noise
* ------------------------------------------------------------------------------
.param vdd=1.8

* IBUS is held at 0.7 V, and HSENSE turns the current of VIBUS into a noiseless
* voltage of 1 V per ampere.
* Supplies and reference
vvdd   vdd  0 {vdd}
iiref  0 iref dc 5u ac 1

* Output and test pins
vibus  ibus 0 0.7
hsense sense 0 vibus 1
vtest  tsrc 0 0.6
rtest  tsrc test 1k

* Range enables and bits
* High range at code 31, trim 16.
venl   enls 0 0
venh   enhs 0 {vdd}
vbl5   bl5s 0 0
vbl4   bl4s 0 0
vbl3   bl3s 0 0
vbl2   bl2s 0 0
vbl1   bl1s 0 0
vbl0   bl0s 0 0
vbh5   bh5s 0 0
vbh4   bh4s 0 {vdd}
vbh3   bh3s 0 {vdd}
vbh2   bh2s 0 {vdd}
vbh1   bh1s 0 {vdd}
vbh0   bh0s 0 {vdd}
vtl4   tl4s 0 {vdd}
vtl3   tl3s 0 0
vtl2   tl2s 0 0
vtl1   tl1s 0 0
vtl0   tl0s 0 0
vth4   th4s 0 {vdd}
vth3   th3s 0 0
vth2   th2s 0 0
vth1   th1s 0 0
vth0   th0s 0 0
renl   enls enl 100
renh   enhs enh 100
rbl5   bl5s bl5 100
rbl4   bl4s bl4 100
rbl3   bl3s bl3 100
rbl2   bl2s bl2 100
rbl1   bl1s bl1 100
rbl0   bl0s bl0 100
rbh5   bh5s bh5 100
rbh4   bh4s bh4 100
rbh3   bh3s bh3 100
rbh2   bh2s bh2 100
rbh1   bh1s bh1 100
rbh0   bh0s bh0 100
rtl4   tl4s tl4 100
rtl3   tl3s tl3 100
rtl2   tl2s tl2 100
rtl1   tl1s tl1 100
rtl0   tl0s tl0 100
rth4   th4s th4 100
rth3   th3s th3 100
rth2   th2s th2 100
rth1   th1s th1 100
rth0   th0s th0 100

* Output path, booster on
voi    ois   0 {vdd}
vot    ots   0 0
vben   bens  0 {vdd}
vbenn  benns 0 0
roi    ois   oi 100
rot    ots   ot 100
rben   bens  ben 100
rbenn  benns ben_n 100

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster

.control
set num_threads=1
noise v(sense) iiref dec 20 10 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt onoise_spectrum
.endc
.end
