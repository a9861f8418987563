stress: device stress from power-up through a 504 uA pulse at the highest VSTIM
* ------------------------------------------------------------------------------
* stress.sp  power-up, reset and pulse for the device-stress scan
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.param code5=1 code4=1 code3=1 code2=1 code1=1 code0=1 range=1
.param trstn=5.0516u
.include channel.inc

* Supplies
* VSTIM is up before VDD starts, with both level shifters begun in the anode-on
* state, which only the hold-off pull-ups can correct.
vvstim vstim 0 pwl(0 0 2u {vstim})
vvdd   vdd   0 pwl(0 0 3u 0 4u {vdd})
.ic v(xdut.xano0.ag)=0 v(xdut.xano0.la)=0 v(xdut.xano1.ag)=0 v(xdut.xano1.la)=0

* State sequence
* REST, RESET, REST, ARM, PH_A, GAP, PH_B_PASSIVE, HOLD_E1, REST, RESET
vstate3 st3 0 pwl(0.00000u 0 61.17231u 0 61.17431u {vdd} 64.19589u {vdd} 64.19789u 0)
vstate2 st2 0 pwl(0.00000u 0 11.17252u 0 11.17452u {vdd} 31.15769u {vdd} 31.15968u 0 41.18714u 0 41.18914u {vdd} 61.17231u {vdd} 61.17431u 0)
vstate1 st1 0 pwl(0.00000u 0 9.18138u 0 9.18338u {vdd} 11.17252u {vdd} 11.17452u 0 31.15769u 0 31.15968u {vdd} 64.19589u {vdd} 64.19789u 0)
vstate0 st0 0 pwl(0.00000u 0 4.50000u 0 4.50200u {vdd} 8.14893u {vdd} 8.15093u 0 9.03389u 0 9.03589u {vdd} 9.18138u {vdd} 9.18338u 0 31.15769u 0 31.15968u {vdd} 66.40827u {vdd} 66.41027u 0)

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.tran 20n 67.5u
.end
