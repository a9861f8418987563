model_dac: DAC currents of every bit, against IBUS and against trim, both ranges
* ------------------------------------------------------------------------------
* model_dac.sp  DAC unit currents, output conductance and trim law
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
venl   enls 0 0
venh   enhs 0 0
vbl5   bl5s 0 0
vbl4   bl4s 0 0
vbl3   bl3s 0 0
vbl2   bl2s 0 0
vbl1   bl1s 0 0
vbl0   bl0s 0 0
vbh5   bh5s 0 0
vbh4   bh4s 0 0
vbh3   bh3s 0 0
vbh2   bh2s 0 0
vbh1   bh1s 0 0
vbh0   bh0s 0 0
vtl4   tl4s 0 0
vtl3   tl3s 0 0
vtl2   tl2s 0 0
vtl1   tl1s 0 0
vtl0   tl0s 0 0
vth4   th4s 0 0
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

* Without the transient fallback a failed point leaves empty vectors, which
* the run counts, instead of a metastable state after a short transient.
optran 1 1 1 0 0 0

* Vectors made before the first op belong to the constant plot.
let high      = 0
let missed    = 0
let found     = 0
let point     = 0
let level     = 0
let range_hi  = 0
let code      = 0
let trim      = 0
let index     = 0
let sweep_v   = vector(9) * 0.1 + 0.4
let sweep_i   = vector(9) * 0
let sweep_sum = vector(9) * 0
let bit_lo    = vector(8) * 0
let bit_hi    = vector(8) * 0
let sum_lo    = vector(8) * 0
let sum_hi    = vector(8) * 0
let trim_lo   = vector(32) * 0
let trim_hi   = vector(32) * 0

* Logic level
op
let found = length(v(vdd))
if found < 1
  let missed = missed + 1
else
  let high = v(vdd)
end
destroy all

* Bits one at a time at 0.7 V and trim 16
* Row 6 holds code 0 and row 7 code 63.
alter vtl4 dc = $&high
alter vth4 dc = $&high
let point = 0
while point < 16
  let range_hi = floor(point / 8)
  let index = point - 8 * range_hi
  let level = high * (1 - range_hi)
  alter venl dc = $&level
  let level = high * range_hi
  alter venh dc = $&level
  foreach bit 0 1 2 3 4 5
    let level = high * (1 - range_hi) * ((index = $bit) + (index = 7))
    alter vbl$bit dc = $&level
    let level = high * range_hi * ((index = $bit) + (index = 7))
    alter vbh$bit dc = $&level
  end
  let found = 0
  op
  let found = length(i(vibus))
  if found < 1
    let missed = missed + 1
  else
    if range_hi = 0
      let bit_lo[index] = -i(vibus)
      let sum_lo[index] = v(sum)
    else
      let bit_hi[index] = -i(vibus)
      let sum_hi[index] = v(sum)
    end
  end
  destroy all
  let point = point + 1
end

* High range at the pulse code against IBUS
alter venl dc = 0
alter venh dc = $&high
foreach bit 0 1 2 3 4
  alter vbh$bit dc = $&high
end
alter vbh5 dc = 0
let point = 0
while point < 9
  let level = sweep_v[point]
  alter vibus dc = $&level
  let found = 0
  op
  let found = length(i(vibus))
  if found < 1
    let missed = missed + 1
  else
    let sweep_i[point] = -i(vibus)
    let sweep_sum[point] = v(sum)
  end
  destroy all
  let point = point + 1
end
alter vibus dc = 0.7

* Full scale of each range against trim
let point = 0
while point < 64
  let range_hi = floor(point / 32)
  let trim = point - 32 * range_hi
  let level = high * (1 - range_hi)
  alter venl dc = $&level
  let level = high * range_hi
  alter venh dc = $&level
  foreach bit 0 1 2 3 4 5
    let level = high * (1 - range_hi)
    alter vbl$bit dc = $&level
    let level = high * range_hi
    alter vbh$bit dc = $&level
  end
  foreach bit 0 1 2 3 4
    let level = high * (floor(trim / 2^$bit) % 2)
    alter vtl$bit dc = $&level
    alter vth$bit dc = $&level
  end
  let found = 0
  op
  let found = length(i(vibus))
  if found < 1
    let missed = missed + 1
  else
    if range_hi = 0
      let trim_lo[trim] = -i(vibus)
    else
      let trim_hi[trim] = -i(vibus)
    end
  end
  destroy all
  let point = point + 1
end

* Tables for the model
if missed > 0
  echo model_dac: $&missed operating points failed and no table is written
else
  set wr_singlescale
  set wr_vecnames
  setplot new
  let ibus_v = sweep_v
  let i_code31 = sweep_i
  let v_sum = sweep_sum
  setscale ibus_v
  wrdata model_sweep.txt i_code31 v_sum
  setplot new
  let row = vector(8)
  let i_lo = bit_lo
  let i_hi = bit_hi
  let sum_lo_v = sum_lo
  let sum_hi_v = sum_hi
  setscale row
  wrdata model_bits.txt i_lo i_hi sum_lo_v sum_hi_v
  setplot new
  let trim = vector(32)
  let fs_lo = trim_lo
  let fs_hi = trim_hi
  setscale trim
  wrdata model_trim.txt fs_lo fs_hi
end
.endc
.end
