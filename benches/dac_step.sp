dac_step: DAC current at the phase starts after ARM, CODE 31 high range and CODE 63 low range
* ------------------------------------------------------------------------------
* dac_step.sp  DAC settling and peak at each phase start
* ------------------------------------------------------------------------------
.param vdd=1.8

* ------------------------------------------------------------------------------
* One range
* ------------------------------------------------------------------------------
* Bias, DAC, booster and comparator in the sequence REST 1 us, ARM 2 us,
* phase 20 us, GAP 10 us, phase 20 us. Every control steps through 100 ohm
* with 2 ns edges. IBUS is a 0.7 V source behind 200 ohm and 2 pF, about the
* bottom device of an adapter in a phase.
.subckt step_case vdd clk iload params: range_high=0 code=31

iiref  0 iref 5u

* Control waves
* ON is high from ARM to the end, PH in the two phases only.
von    ons   0 pwl(0 0 1u 0 1.002u {vdd})
vph    phs   0 pwl(0 0 3u 0 3.002u {vdd} 23u {vdd} 23.002u 0 33u 0 33.002u {vdd})
von_n  onns  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* Range enables, booster and comparator
eenl   enls  0 ons 0 {1-range_high}
eenh   enhs  0 ons 0 {range_high}
renl   enls  enl 100
renh   enhs  enh 100
rben   ons   ben 100
rbenn  onns  ben_n 100
rcen   ons   cen 100
vcsel  csels 0 0
rcsel  csels csel 100
rcseln onns  csel_n 100

* Output switches
roi    phs   oi 100
vot    ots   0 0
rot    ots   ot 100

* Bits
ebl5   bl5s  0 phs 0 {(1-range_high)*(floor(code/32)-2*floor(code/64))}
ebl4   bl4s  0 phs 0 {(1-range_high)*(floor(code/16)-2*floor(code/32))}
ebl3   bl3s  0 phs 0 {(1-range_high)*(floor(code/8)-2*floor(code/16))}
ebl2   bl2s  0 phs 0 {(1-range_high)*(floor(code/4)-2*floor(code/8))}
ebl1   bl1s  0 phs 0 {(1-range_high)*(floor(code/2)-2*floor(code/4))}
ebl0   bl0s  0 phs 0 {(1-range_high)*(code-2*floor(code/2))}
ebh5   bh5s  0 phs 0 {range_high*(floor(code/32)-2*floor(code/64))}
ebh4   bh4s  0 phs 0 {range_high*(floor(code/16)-2*floor(code/32))}
ebh3   bh3s  0 phs 0 {range_high*(floor(code/8)-2*floor(code/16))}
ebh2   bh2s  0 phs 0 {range_high*(floor(code/4)-2*floor(code/8))}
ebh1   bh1s  0 phs 0 {range_high*(floor(code/2)-2*floor(code/4))}
ebh0   bh0s  0 phs 0 {range_high*(code-2*floor(code/2))}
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

* IBUS and test pins
vsrc   src   0 0.7
vload  src   iload_x 0
rsrc   iload_x ibus 200
cbus   ibus  0 2p
vtsrc  tsrc  0 0.6
rtest  tsrc  test 1k
vvtrim vtrim 0 0.6
cdrop  drop  0 10f

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster
xcmp   vdd 0 clk cen csel csel_n ibus vdo test vtrim drop ben_n yb_cmp

* Load current out to the parent
hload  iload 0 vload 1
.ends step_case

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vclk   clks 0 pulse(0 {vdd} 2n 2n 2n 34.873n 73.746n)
rclk   clks clk 100

xhi    vdd clk ihi step_case range_high=1 code=31
xlo    vdd clk ilo step_case range_high=0 code=63

.control
set num_threads=1
tran 2n 53u

* Settling from each OI edge
* The final current is the mean of the last 5 us of the phase. The settling
* time is the last exit from the 2% band, counted from the OI edge.

meas tran final_hi3 avg v(ihi) from=17.5u to=22.5u
meas tran peak_hi3 max v(ihi) from=3u to=22.5u
let band = abs(v(ihi) - final_hi3) - 0.02 * abs(final_hi3)
meas tran exit_hi3 when band=0 cross=last from=3u to=22.5u

meas tran final_hi33 avg v(ihi) from=47.5u to=52.5u
meas tran peak_hi33 max v(ihi) from=33u to=52.5u
let band = abs(v(ihi) - final_hi33) - 0.02 * abs(final_hi33)
meas tran exit_hi33 when band=0 cross=last from=33u to=52.5u

meas tran final_lo3 avg v(ilo) from=17.5u to=22.5u
meas tran peak_lo3 max v(ilo) from=3u to=22.5u
let band = abs(v(ilo) - final_lo3) - 0.02 * abs(final_lo3)
meas tran exit_lo3 when band=0 cross=last from=3u to=22.5u

meas tran final_lo33 avg v(ilo) from=47.5u to=52.5u
meas tran peak_lo33 max v(ilo) from=33u to=52.5u
let band = abs(v(ilo) - final_lo33) - 0.02 * abs(final_lo33)
meas tran exit_lo33 when band=0 cross=last from=33u to=52.5u

* Worst of the two phase starts
let final_hi_ua  = 1e6 * final_hi3
compose peaks_hi values $&peak_hi3 $&peak_hi33
let peak_hi_ua   = 1e6 * vecmax(peaks_hi)
let first_hi  = exit_hi3 - 3e-6
let second_hi = exit_hi33 - 33e-6
compose settles_hi values $&first_hi $&second_hi
let settle_hi_us = 1e6 * vecmax(settles_hi)
print final_hi_ua peak_hi_ua settle_hi_us
let final_lo_ua  = 1e6 * final_lo3
compose peaks_lo values $&peak_lo3 $&peak_lo33
let peak_lo_ua   = 1e6 * vecmax(peaks_lo)
let first_lo  = exit_lo3 - 3e-6
let second_lo = exit_lo33 - 33e-6
compose settles_lo values $&first_lo $&second_lo
let settle_lo_us = 1e6 * vecmax(settles_lo)
print final_lo_ua peak_lo_ua settle_lo_us
.endc
.end
