compliance_trim: high-range full scale at every trim code, IBUS at 0.7 V
* ------------------------------------------------------------------------------
* compliance_trim.sp  trim sweep ahead of the compliance run
* ------------------------------------------------------------------------------
.param vdd=1.8

* Supplies and pins
vvdd   vdd  0 {vdd}
iiref  0 iref 5u
vibus  ibus 0 0.7
vtest  tsrc 0 0.6
rtest  tsrc test 1k

* High range, code 63, output to IBUS
venl   enls  0 0
venh   enhs  0 {vdd}
vbl    bls   0 0
vbh    bhs   0 {vdd}
voi    ois   0 {vdd}
vot    ots   0 0
vben   bens  0 {vdd}
vbenn  benns 0 0
renl   enls  enl 100
renh   enhs  enh 100
rbl5   bls   bl5 100
rbl4   bls   bl4 100
rbl3   bls   bl3 100
rbl2   bls   bl2 100
rbl1   bls   bl1 100
rbl0   bls   bl0 100
rbh5   bhs   bh5 100
rbh4   bhs   bh4 100
rbh3   bhs   bh3 100
rbh2   bhs   bh2 100
rbh1   bhs   bh1 100
rbh0   bhs   bh0 100
roi    ois   oi 100
rot    ots   ot 100
rben   bens  ben 100
rbenn  benns ben_n 100

* Trim pins
vtl    tls   0 0
vtl4   tl4s  0 {vdd}
vth4   th4s  0 0
vth3   th3s  0 0
vth2   th2s  0 0
vth1   th1s  0 0
vth0   th0s  0 0
rtl4   tl4s  tl4 100
rtl3   tls   tl3 100
rtl2   tls   tl2 100
rtl1   tls   tl1 100
rtl0   tls   tl0 100
rth4   th4s  th4 100
rth3   th3s  th3 100
rth2   th2s  th2 100
rth1   th1s  th1 100
rth0   th0s  th0 100

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster

.control
set num_threads=1
optran 1 1 1 0 0 0
let logic_high = 0
let code      = 0
let level     = 0
let found     = 0
let missed    = 0
let codes     = vector(32)
let current   = vector(32) * 0

* Logic level
op
let found = length(v(vdd))
if found < 1
  let missed = missed + 1
else
  let logic_high = v(vdd)
end
destroy all

while code < 32
  foreach bit 0 1 2 3 4
    let level = logic_high * (floor(code / 2^$bit) % 2)
    alter vth$bit dc = $&level
  end
  let found = 0
  op
  let found = length(i(vibus))
  if found < 1
    let missed = missed + 1
  else
    let current[code] = -i(vibus)
  end
  destroy all
  let code = code + 1
end
if missed > 0
  echo compliance_trim: $&missed operating points failed
else
  setplot new
  let trim = codes
  let i_fs = current
  setscale trim
  set wr_singlescale
  set wr_vecnames
  wrdata trim_sweep.txt i_fs
end
quit
.endc
.end
