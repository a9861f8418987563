stress: device stress from VDD absent through an aborted and a low-code pulse at the highest VSTIM
* ------------------------------------------------------------------------------
* stress.sp  power-up, aborted pulse, reset and a low-code pulse
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.param code=63 code_late=10 tcode=59.88479u range=1 trim_lo=16 trim_hi=16
.param tclk0=21.5u trstn=21.68436u
.include channel.inc
.options method=gear

* Supplies
* VSTIM stands at its full value for 20 us with VDD absent, CLK stopped and
* both level shifters started in the anode-on state, which only the hold-off
* can correct.
vvstim vstim 0 {vstim}
vvdd   vdd   0 pwl(0 0 20u 0 21u {vdd})
.ic v(xdut.xano0.la)={vstim-3} v(xdut.xano0.lb)={vstim} v(xdut.xano1.la)={vstim-3} v(xdut.xano1.lb)={vstim}

* State sequence
* Falling edge k of CLK is at tclk0 + 36.873 ns + k x 73.746 ns. RESET at
* k = 100, ARM at 152 and PH_A at CODE 63 from 179, aborted by REST at 450
* and followed by RESET at 477, which must wait for the dwell. CODE turns to
* 10 at k = 520. ARM at 600, PH_A at 627, GAP at 898, PH_B_PASSIVE at 925,
* where the handover ends with little charge left on the load, HOLD_E1 at
* 1033 and REST at 1074.
vstate3 st3 0 pwl(0.00000u 0 97.71649u 0 97.71849u {vdd} 100.74008u {vdd} 100.74208u 0)
vstate2 st2 0 pwl(0.00000u 0 34.73741u 0 34.73941u {vdd} 54.72257u {vdd} 54.72457u 0 67.77562u 0 67.77762u {vdd} 87.76078u {vdd} 87.76278u 0 89.75192u 0 89.75392u {vdd} 97.71649u {vdd} 97.71849u 0)
vstate1 st1 0 pwl(0.00000u 0 32.74627u 0 32.74826u {vdd} 34.73741u {vdd} 34.73941u 0 65.78447u 0 65.78647u {vdd} 67.77562u {vdd} 67.77762u 0 87.76078u 0 87.76278u {vdd} 100.74008u {vdd} 100.74208u 0)
vstate0 st0 0 pwl(0.00000u 0 20.00000u 0 21.00000u {vdd} 28.91147u {vdd} 28.91347u 0 54.72257u 0 54.72457u {vdd} 56.71372u {vdd} 56.71571u 0 87.76078u 0 87.76278u {vdd})

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.tran 20n 101.9u
.end
