booster: loop gain of the cascode booster, codes 1 and 63 of both ranges
* ------------------------------------------------------------------------------
* booster.sp  booster loop gain and phase margin
* ------------------------------------------------------------------------------
.param vdd=1.8

* ------------------------------------------------------------------------------
* One loop case
* ------------------------------------------------------------------------------
* Bias, DAC and booster with the loop broken at the cascode gate. CGA is the
* booster output and CGD the cascode gate. The inductor closes the loop at DC
* and the capacitor injects the test signal at CGD.
.subckt booster_case vdd ibus cga cgd inj params: range_high=0 code=1

iiref  0 iref 5u

* Range enables
venl   enls  0 {vdd*(1-range_high)}
venh   enhs  0 {vdd*range_high}
renl   enls  enl 100
renh   enhs  enh 100

* Bits
vbl5   bl5s  0 {vdd*(1-range_high)*(floor(code/32)-2*floor(code/64))}
vbl4   bl4s  0 {vdd*(1-range_high)*(floor(code/16)-2*floor(code/32))}
vbl3   bl3s  0 {vdd*(1-range_high)*(floor(code/8)-2*floor(code/16))}
vbl2   bl2s  0 {vdd*(1-range_high)*(floor(code/4)-2*floor(code/8))}
vbl1   bl1s  0 {vdd*(1-range_high)*(floor(code/2)-2*floor(code/4))}
vbl0   bl0s  0 {vdd*(1-range_high)*(code-2*floor(code/2))}
vbh5   bh5s  0 {vdd*range_high*(floor(code/32)-2*floor(code/64))}
vbh4   bh4s  0 {vdd*range_high*(floor(code/16)-2*floor(code/32))}
vbh3   bh3s  0 {vdd*range_high*(floor(code/8)-2*floor(code/16))}
vbh2   bh2s  0 {vdd*range_high*(floor(code/4)-2*floor(code/8))}
vbh1   bh1s  0 {vdd*range_high*(floor(code/2)-2*floor(code/4))}
vbh0   bh0s  0 {vdd*range_high*(code-2*floor(code/2))}
rbl5   bl5s  bl5 100
rbl4   bl4s  bl4 100
rbl3   bl3s  bl3 100
rbl2   bl2s  bl2 100
rbl1   bl1s  bl1 100
rbl0   bl0s  bl0 100
rbh5   bh5s  bh5 100
rbh4   bh4s  bh4 100
rbh3   bh3s  bh3 100
rbh2   bh2s  bh2 100
rbh1   bh1s  bh1 100
rbh0   bh0s  bh0 100

* Output path, booster on
voi    ois   0 {vdd}
vot    ots   0 0
vben   bens  0 {vdd}
vbenn  benns 0 0
roi    ois   oi 100
rot    ots   ot 100
rben   bens  ben 100
rbenn  benns ben_n 100
vtest  tsrc  0 0.6
rtest  tsrc  test 1k

* Trim at code 16
vtrim1 t1 0 {vdd}
vtrim0 t0 0 0
rtl4   t1 tl4 100
rtl3   t0 tl3 100
rtl2   t0 tl2 100
rtl1   t0 tl1 100
rtl0   t0 tl0 100
rth4   t1 th4 100
rth3   t0 th3 100
rth2   t0 th2 100
rth1   t0 th1 100
rth0   t0 th0 100

* Loop break
lbreak cga cgd 1g
cinj   inj cgd 1

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cgd sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cga ben ben_n yb_booster
.ends booster_case

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vibus  ibus 0 0.7
vinj   inj  0 dc 0 ac 1

xlo1   vdd ibus cga_lo1  cgd_lo1  inj booster_case range_high=0 code=1
xlo63  vdd ibus cga_lo63 cgd_lo63 inj booster_case range_high=0 code=63
xhi1   vdd ibus cga_hi1  cgd_hi1  inj booster_case range_high=1 code=1
xhi63  vdd ibus cga_hi63 cgd_hi63 inj booster_case range_high=1 code=63

.control
set num_threads=1
ac dec 50 10 1g

* Margin of each case
* The loop gain is T = -v(cga)/v(cgd). A loop whose phase starts near 180
* degrees feeds back positively, and phase_margin_deg is then left out so
* that its row fails.
let sign_errors = 0
foreach case lo1 lo63 hi1 hi63
  let gain     = -v(cga_$case)/v(cgd_$case)
  let gain_db  = db(gain)
  let margin   = 180 + 180/pi*cph(gain)
  meas ac ugf_{$case}_hz when gain_db=0 fall=1
  meas ac pm_{$case}_deg find margin at=ugf_{$case}_hz
  if abs(margin[0] - 180) > 90
    let sign_errors = sign_errors + 1
    echo booster: loop $case starts with positive feedback
  end
end

* Worst case
if sign_errors = 0
  compose margins values $&pm_lo1_deg $&pm_lo63_deg $&pm_hi1_deg $&pm_hi63_deg
  let phase_margin_deg = vecmin(margins)
  print phase_margin_deg
end
.endc
.end
