hv_nonov: dead time of the switch enables with the adapters and anodes as loads
* ------------------------------------------------------------------------------
* hv_nonov.sp  break-before-make of the ground, select and anode enables
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=6.0
.param tclk=73.746n

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* Reference
iiref  0 iref 5u
xref   iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Logic outputs
* REST, PH_A, REST, PH_B, REST. Every change is at a clock edge with a 2 ns
* edge through 100 ohm.
.param t1={5*tclk} t2={25*tclk} t4={50*tclk} t5={70*tclk} tend={85*tclk}
vg0    g0src 0 pwl(0 {vdd} {t1} {vdd} {t1+2n} 0 {t2} 0 {t2+2n} {vdd} {t4} {vdd} {t4+2n} 0 {t5} 0 {t5+2n} {vdd})
vg1    g1src 0 pwl(0 {vdd} {t1} {vdd} {t1+2n} 0 {t2} 0 {t2+2n} {vdd} {t4} {vdd} {t4+2n} 0 {t5} 0 {t5+2n} {vdd})
vs0    s0src 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t2} {vdd} {t2+2n} 0)
va1    a1src 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t2} {vdd} {t2+2n} 0)
va0    a0src 0 pwl(0 0 {t4} 0 {t4+2n} {vdd} {t5} {vdd} {t5+2n} 0)
vs1    s1src 0 pwl(0 0 {t4} 0 {t4+2n} {vdd} {t5} {vdd} {t5+2n} 0)
voi    oisrc 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t2} {vdd} {t2+2n} 0 {t4} 0 {t4+2n} {vdd} {t5} {vdd} {t5+2n} 0)
vlow   lsrc  0 0
rg0    g0src g0   100
rg1    g1src g1   100
rs0    s0src s0   100
rs1    s1src s1   100
ra0    a0src a0   100
ra1    a1src a1   100
rrdiv  lsrc  rdiv 100
rcsel  lsrc  csel 100
rben   lsrc  ben  100
* OI comes from a kit buffer, as from the logic's inverter, because yb_nonov
* holds it low against its driver until a select is on.
roi    oisrc oib  100
xboi   oib 0 0 vdd vdd oi sky130_fd_sc_hd__buf_1
xnonov vdd 0 g0 g1 s0 s1 a0 a1 rdiv csel ben oi
+ gd0 gd1 sd0 sd1 ad0 ad0_n ad1 ad1_n bd0 bd1 rdiv_n csel_n ben_n iref yb_nonov
* The gate of the DAC's 40 um output switch and its wire estimate
coi    oi 0 80f

* Loads
xclamp vstim vstim_lo vdd 0 iref rdiv_n rg yb_clamp
xhva0  e0 ibus vdd 0 vstim rg gd0 sd0 bd0 iref yb_hva
xhva1  e1 ibus vdd 0 vstim rg gd1 sd1 bd1 iref yb_hva
xano0  e0 vstim vstim_lo 0 ad0 ad0_n 0 iref yb_anode
xano1  e1 vstim vstim_lo 0 ad1 ad1_n 0 iref yb_anode
cwibus ibus     0 200f
cwe0   e0       0 100f
cwe1   e1       0 100f
cwlo   vstim_lo 0 150f
cwrg   rg       0 80f
cpad0  e0 0 1p
cpad1  e1 0 1p
rload  e1 nload 2k
cload  nload e0 2.5n
idac   ibus 0 100u

* Figures
* Each dead time runs from the 50% point of the enable turning off to the 50%
* point of the one turning on.
.param half={vdd/2}
.save v(gd0) v(gd1) v(sd0) v(sd1) v(ad0) v(ad1) v(oi)
.meas tran g0off1 when v(gd0)={half} fall=1
.meas tran s0on   when v(sd0)={half} rise=1
.meas tran g1off1 when v(gd1)={half} fall=1
.meas tran a1on   when v(ad1)={half} rise=1
.meas tran s0off  when v(sd0)={half} fall=1
.meas tran a1off  when v(ad1)={half} fall=1
.meas tran g0on1  when v(gd0)={half} rise=1
.meas tran g1on1  when v(gd1)={half} rise=1
.meas tran g0off2 when v(gd0)={half} fall=2
.meas tran a0on   when v(ad0)={half} rise=1
.meas tran g1off2 when v(gd1)={half} fall=2
.meas tran s1on   when v(sd1)={half} rise=1
.meas tran a0off  when v(ad0)={half} fall=1
.meas tran s1off  when v(sd1)={half} fall=1
.meas tran g0on2  when v(gd0)={half} rise=2
.meas tran g1on2  when v(gd1)={half} rise=2
.meas tran dgs0 param='1e9*(s0on-g0off1)'
.meas tran dga1 param='1e9*(a1on-g1off1)'
.meas tran dsg0 param='1e9*(g0on1-s0off)'
.meas tran dag1 param='1e9*(g1on1-a1off)'
.meas tran dga0 param='1e9*(a0on-g0off2)'
.meas tran dgs1 param='1e9*(s1on-g1off2)'
.meas tran dag0 param='1e9*(g0on2-a0off)'
.meas tran dsg1 param='1e9*(g1on2-s1off)'
* The DAC's output switch follows the select on, and leaves with it
.meas tran oion1  when v(oi)={half} rise=1
.meas tran oion2  when v(oi)={half} rise=2
.meas tran oioff1 when v(oi)={half} fall=1
.meas tran oioff2 when v(oi)={half} fall=2
.meas tran oi_lag0 param='1e9*(oion1-s0on)'
.meas tran oi_lag1 param='1e9*(oion2-s1on)'
.meas tran oi_lead0 param='1e9*(s0off-oioff1)'
.meas tran oi_lead1 param='1e9*(s1off-oioff2)'
.meas tran oi_lag_min_ns param='min(oi_lag0, oi_lag1)'
.meas tran oi_lag_max_ns param='max(oi_lag0, oi_lag1)'
.meas tran dead_min_ns param='min(min(min(dgs0, dga1), min(dsg0, dag1)), min(min(dga0, dgs1), min(dag0, dsg1)))'
.meas tran dead_max_ns param='max(max(max(dgs0, dga1), max(dsg0, dag1)), max(max(dga0, dgs1), max(dag0, dsg1)))'

.options method=gear num_threads=1
.tran 0.1n {tend} 0 0.5n
.end
