hv_holdoff: anode hold-off and reset gate with VSTIM up before VDD
* ------------------------------------------------------------------------------
* hv_holdoff.sp  anodes and clamp while VDD is absent, then VDD up
* ------------------------------------------------------------------------------
.param vdd=1.8 vhigh=7.0
.param tvdd=22u tramp=4u treset=30u

* Two copies of the high-voltage side run side by side. In copy r, VSTIM rises
* from 0 to 7 V in 2 us. In copy s, VSTIM is at 7 V from the start, both level
* shifters begin in the anode-on state and both electrodes begin at 0 V, since
* the operating point would otherwise leave them at their leakage level.

* Supplies
vvstimr vstimr 0 pwl(0 0 2u {vhigh})
vvstims vstims 0 {vhigh}
vvdd    vdd    0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})

* Reference
iiref  0 iref 5u
xref   iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Logic outputs
* REST under reset: both grounds follow VDD, RESET is asserted once VDD is up.
vgnd   gsrc  0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
vrdiv  rsrc  0 pwl(0 0 {treset} 0 {treset+2n} {vdd} {treset+3u} {vdd} {treset+3u+2n} 0)
vlow   lsrc  0 0
rg0    gsrc  g0    100
rg1    gsrc  g1    100
rrdiv  rsrc  rdiv  100
rs0    lsrc  s0    100
rs1    lsrc  s1    100
ra0    lsrc  a0    100
ra1    lsrc  a1    100
rcsel  lsrc  csel  100
rben   lsrc  ben   100
roi    lsrc  oi    100
xnonov vdd 0 g0 g1 s0 s1 a0 a1 rdiv csel ben oi
+ gd0 gd1 sd0 sd1 ad0 ad0_n ad1 ad1_n bd0 bd1 rdiv_n csel_n ben_n iref yb_nonov
* The gate of the DAC's 40 um output switch and its wire estimate
coi    oi 0 80f

* Copy r
vse0r  ea0r e0r 0
vse1r  ea1r e1r 0
xclampr vstimr lor vdd 0 iref rdiv_n rgr yb_clamp
xhva0r e0r ibusr vdd 0 vstimr rgr gd0 sd0 bd0 iref yb_hva
xhva1r e1r ibusr vdd 0 vstimr rgr gd1 sd1 bd1 iref yb_hva
xano0r ea0r vstimr lor 0 ad0 ad0_n 0 iref yb_anode
xano1r ea1r vstimr lor 0 ad1 ad1_n 0 iref yb_anode
cpad0r e0r   0 1p
cpad1r e1r   0 1p
cwe0r  e0r   0 100f
cwe1r  e1r   0 100f
cwlor  lor   0 150f
cwrgr  rgr   0 80f
cwibr  ibusr 0 200f
rdacr  ibusr 0 1meg
vloadr e1r nloadr 0
cloadr nloadr e0r 2.5n

* Copy s
vse0s  ea0s e0s 0
vse1s  ea1s e1s 0
xclamps vstims los vdd 0 iref rdiv_n rgs yb_clamp
xhva0s e0s ibuss vdd 0 vstims rgs gd0 sd0 bd0 iref yb_hva
xhva1s e1s ibuss vdd 0 vstims rgs gd1 sd1 bd1 iref yb_hva
xano0s ea0s vstims los 0 ad0 ad0_n 0 iref yb_anode
xano1s ea1s vstims los 0 ad1 ad1_n 0 iref yb_anode
cpad0s e0s   0 1p
cpad1s e1s   0 1p
cwe0s  e0s   0 100f
cwe1s  e1s   0 100f
cwlos  los   0 150f
cwrgs  rgs   0 80f
cwibs  ibuss 0 200f
rdacs  ibuss 0 1meg
vloads e1s nloads 0
cloads nloads e0s 2.5n
.ic v(xano0s.la)={vhigh-3} v(xano0s.lb)={vhigh} v(xano1s.la)={vhigh-3} v(xano1s.lb)={vhigh} v(e0s)=0 v(e1s)=0

* Figures
.save i(vse0r) i(vse1r) i(vse0s) i(vse1s) i(vvstims) v(e0r) v(e1r) v(e0s) v(e1s) v(rgr) v(rgs)
.meas tran ia0r max i(vse0r) from=0 to=36u
.meas tran ia1r max i(vse1r) from=0 to=36u
.meas tran ia0s max i(vse0s) from=0 to=36u
.meas tran ia1s max i(vse1s) from=0 to=36u
.meas tran ve0r max v(e0r) from=0 to={tvdd}
.meas tran ve1r max v(e1r) from=0 to={tvdd}
.meas tran ve0s max v(e0s) from=0 to={tvdd}
.meas tran ve1s max v(e1s) from=0 to={tvdd}
.meas tran vrgr max v(rgr) from=0 to={tvdd}
.meas tran vrgs max v(rgs) from=0 to={tvdd}
.meas tran ivs avg i(vvstims) from=34u to=36u
.meas tran ivsn avg i(vvstims) from=10u to=20u
.meas tran rgupr max v(rgr) from={tvdd} to={treset}
.meas tran rgups max v(rgs) from={tvdd} to={treset}
.meas tran anode_i_max_ua param='1e6*max(max(ia0r, ia1r), max(ia0s, ia1s))'
.meas tran e_novdd_max_v  param='max(max(ve0r, ve1r), max(ve0s, ve1s))'
.meas tran rg_novdd_max_v param='max(vrgr, vrgs)'
.meas tran rg_powerup_max_v param='max(rgupr, rgups)'
.meas tran istim_idle_ua  param='-1e6*ivs'
.meas tran istim_novdd_ua param='-1e6*ivsn'

.options method=gear num_threads=1
.tran 5n 36u
.end
