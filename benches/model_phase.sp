model_phase: DAC, adapters and anodes through both phase starts, a handover and a hold
* ------------------------------------------------------------------------------
* model_phase.sp  phase-start, handover and electrode-node charge
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=6.0
.param vload=1.98 code=31 cfixed=1.1p

* The cathode electrode EC is driven as the load moves it in pulse_hi. It
* follows EF, an anode electrode switched on with the fast slew of PH_A (14
* clocks), then falls by VSTIM - vload in 15 ns at the passive phase start and
* returns to VSTIM at 2 V/us as in the handover. EA is the anode
* electrode, held at VSTIM by its own pfet, then released and pulled to ground
* through its source as the load pulls it in HOLD. EL holds a third anode off
* at a cathode's level for its leakage. Every edge of a control is 2 ns
* through 100 ohm. As in the channel, each adapter's bleed is on while its
* anode is on.

* Supplies and reference
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}
iiref  0 iref 5u

* Sequence
* REST with the dividers restored to 2 us, ARM at 3 us, PH_A 5 to 25 us,
* GAP to 35 us, the passive phase 35 to 55 us, anode EA off at 42 us and
* pulled down at 51 us. ARM and GAP last as long as in pulse_hi, because the
* cascode gate drifts while the DAC is biased with its output open.
vrdivn rdns  0 pwl(0 0 2u 0 2.002u {vdd})
von    ons   0 pwl(0 0 3u 0 3.002u {vdd})
von_n  onns  0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vph    phs   0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0 35u 0 35.002u {vdd} 55u {vdd} 55.002u 0)
vgndc  gcs   0 pwl(0 {vdd} 4.99u {vdd} 4.992u 0)
vselc  scs   0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0 35u 0 35.002u {vdd} 55u {vdd} 55.002u 0)
vgnda  gas   0 pwl(0 {vdd} 4.99u {vdd} 4.992u 0)
vana   aas   0 pwl(0 0 5u 0 5.002u {vdd} 42u {vdd} 42.002u 0)
vana_n aans  0 pwl(0 {vdd} 5u {vdd} 5.002u 0 42u 0 42.002u {vdd})
vanf   anfs  0 pwl(0 0 5u 0 5.002u {vdd})
vanf_n anfns 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vfast  fass  0 pwl(0 0 5u 0 5.002u {vdd} 6.032u {vdd} 6.034u 0)
vlow   lows  0 0
rrdivn rdns  rdiv_n 100
renh   ons   enh    100
renl   lows  enl    100
rben   ons   ben    100
rbenn  onns  ben_n  100
roi    phs   oi     100
rot    lows  ot     100
rgndc  gcs   gndc   100
rselc  scs   selc   100
rgnda  gas   gnda   100
rsela  lows  sela   100
rana   aas   ana    100
rana_n aans  ana_n  100
ranc   lows  anc    100
rfast  lows  fast   100
rfastf fass  fastf  100
ranf   anfs  anf    100
ranf_n anfns anf_n  100
vanc_n ancns 0 {vdd}
rancn  ancns anc_n  100

* Bits of the high range
ebh5   bh5s  0 phs 0 {floor(code/32)-2*floor(code/64)}
ebh4   bh4s  0 phs 0 {floor(code/16)-2*floor(code/32)}
ebh3   bh3s  0 phs 0 {floor(code/8)-2*floor(code/16)}
ebh2   bh2s  0 phs 0 {floor(code/4)-2*floor(code/8)}
ebh1   bh1s  0 phs 0 {floor(code/2)-2*floor(code/4)}
ebh0   bh0s  0 phs 0 {code-2*floor(code/2)}
rbh5   bh5s  bh5 100
rbh4   bh4s  bh4 100
rbh3   bh3s  bh3 100
rbh2   bh2s  bh2 100
rbh1   bh1s  bh1 100
rbh0   bh0s  bh0 100
rbl5   lows  bl5 100
rbl4   lows  bl4 100
rbl3   lows  bl3 100
rbl2   lows  bl2 100
rbl1   lows  bl1 100
rbl0   lows  bl0 100

* Trim at code 16
vtrim1 t1 0 {vdd}
rtl4   t1   tl4 100
rtl3   lows tl3 100
rtl2   lows tl2 100
rtl1   lows tl1 100
rtl0   lows tl0 100
rth4   t1   th4 100
rth3   lows th3 100
rth2   lows th2 100
rth1   lows th1 100
rth0   lows th0 100
vtsrc  tsrc  0 0.6
rtest  tsrc  test 1k

* Electrodes
efol   ecs   eshift ef 0 1
vshift eshift 0 pwl(0 0 35u 0 35.015u {vload-vstim} 45u {vload-vstim} {45u+(vstim-vload)*0.5u} 0)
vec    ecs   ec 0
cfixed ef    0 {cfixed}
veas   eas   0 pwl(0 0 5u 0 5.7u {vstim} 51u {vstim} 51.1u 0)
vea    eas   ea 0
vels   els   0 {vstim-vload}
vel    els   el 0

xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias
xdac   ibus test 0 vb_lo vb_hi cg sum oi ot
+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac
xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster
xclamp vstim vstim_lo vdd 0 vbn rdiv_n rg yb_clamp
xhvac  ec ibus vdd 0 vstim rg gndc selc anc vbn yb_hva
xhvaa  ea ibus vdd 0 vstim rg gnda sela ana vbn yb_hva
xanoc  ec vstim vstim_lo 0 anc anc_n fast vbn yb_anode
xanoa  ea vstim vstim_lo 0 ana ana_n fast vbn yb_anode
xhvaf  ef ibus vdd 0 vstim rg gnda sela anf vbn yb_hva
xanof  ef vstim vstim_lo 0 anf anf_n fastf vbn yb_anode
xanol  el vstim vstim_lo 0 anc anc_n fast vbn yb_anode

.control
set num_threads=1
tran 5n 56u
let i_cathode = i(vec)
let i_anode   = i(vea)
let i_leak    = i(vel)
set wr_singlescale
set wr_vecnames
wrdata model_phase.txt i_cathode i_anode i_leak v(ibus) v(ec) v(ef) v(cg)
.endc
.end
