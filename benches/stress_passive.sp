stress_passive: device stress through a full-scale pulse and its passive balancing
* ------------------------------------------------------------------------------
* stress_passive.sp  504 uA into 2.5 nF, GAP, then the passive balancing phase
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.param code=63 code_late=63 tcode=1 range=1 trim_lo=16 trim_hi=16 test_v=0.6 test_r=1k
.param tclk0=21.5u trstn=21.68436u
.include channel.inc
.options method=gear chgtol=1e-13

* Supplies
vvstim vstim 0 {vstim}
vvdd   vdd   0 pwl(0 0 20u 0 21u {vdd})
.ic v(xdut.xano0.la)={vstim-3} v(xdut.xano0.lb)={vstim} v(xdut.xano1.la)={vstim-3} v(xdut.xano1.lb)={vstim}
.ic v(e0)=0 v(e1)=0 v(nload)=0

* State sequence
* Falling edge k of CLK is at tclk0 + 36.873 ns + k x 73.746 ns. REST until
* READY, ARM at k = 152 (2 us), PH_A at 179 (20 us), GAP at 450 (10 us),
* PH_B_PASSIVE at 586 (25 us, which takes the load through zero, the dropout
* and the handover) and REST at 925. The phase charge leaves the load at about
* 4 V, the most that a 20 us phase at full scale puts on 2.5 nF.
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 34.73741u 0 34.73941u {vdd} 54.72257u {vdd} 54.72457u 0 64.75203u 0 64.75403u {vdd} 89.75192u {vdd} 89.75392u 0)
vstate1 st1 0 pwl(0.00000u 0 32.74627u 0 32.74827u {vdd} 34.73741u {vdd} 34.73941u 0 54.72257u 0 54.72457u {vdd} 89.75192u {vdd} 89.75392u 0)
vstate0 st0 0 pwl(0.00000u 0 20.00000u 0 21.00000u {vdd} 32.74627u {vdd} 32.74827u 0 54.72257u 0 54.72457u {vdd})

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.tran 20n 92u
.end
