dnl: DAC current at every code of both ranges, IBUS at 0.7 V
* ------------------------------------------------------------------------------
* dnl.sp  DAC transfer at every code of both ranges
* ------------------------------------------------------------------------------
.param vdd=1.8

* Supplies and reference
vvdd   vdd  0 {vdd}
iiref  0 iref 5u

* Output and test pins
vibus  ibus 0 0.7
vtest  tsrc 0 0.6
rtest  tsrc test 1k

* Range enables and bits
* Levels are set by the control block.
venl   enls  0 0
venh   enhs  0 0
vbl5   bl5s  0 0
vbl4   bl4s  0 0
vbl3   bl3s  0 0
vbl2   bl2s  0 0
vbl1   bl1s  0 0
vbl0   bl0s  0 0
vbh5   bh5s  0 0
vbh4   bh4s  0 0
vbh3   bh3s  0 0
vbh2   bh2s  0 0
vbh1   bh1s  0 0
vbh0   bh0s  0 0
renl   enls  enl 100
renh   enhs  enh 100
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

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster

.control
set num_threads=1

* The transient fallback of op is switched off. A point that fails to
* converge then leaves empty vectors instead of the state after a short
* transient, and found keeps its zero because ngspice refuses to read them.
optran 1 1 1 0 0 0

* Vectors made before the first op belong to the constant plot and outlast
* every op plot.
let logic_high = 0
let missed     = 0
let point      = 0
let range_high = 0
let index      = 0
let level      = 0
let found      = 0
let codes      = vector(64)
let current_lo = vector(64) * 0
let current_hi = vector(64) * 0

* Logic level
op
let found = length(v(vdd))
if found < 1
  let missed = missed + 1
  echo dnl: no operating point for the logic level
else
  let logic_high = v(vdd)
end
destroy all

* Both ranges, codes 0 to 63
while point < 128
  let range_high = floor(point / 64)
  let index = point - 64 * range_high
  let level = logic_high * (1 - range_high)
  alter venl dc = $&level
  let level = logic_high * range_high
  alter venh dc = $&level
  foreach bit 0 1 2 3 4 5
    let level = logic_high * (1 - range_high) * (floor(index / 2^$bit) % 2)
    alter vbl$bit dc = $&level
    let level = logic_high * range_high * (floor(index / 2^$bit) % 2)
    alter vbh$bit dc = $&level
  end

  let found = 0
  op
  let found = length(i(vibus))
  if found < 1
    let missed = missed + 1
    echo dnl: no operating point at range $&range_high code $&index
  else
    if range_high = 0
      let current_lo[index] = -i(vibus)
    else
      let current_hi[index] = -i(vibus)
    end
  end

  * Each op plot is destroyed once read, because op slows down as plots pile up.
  destroy all
  let point = point + 1
end

* Table for the post step
if missed > 0
  echo dnl: $&missed operating points failed and no table is written
else
  setplot new
  let code = codes
  let i_lo = current_lo
  let i_hi = current_hi
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata dnl.txt i_lo i_hi
end
.endc
.end
