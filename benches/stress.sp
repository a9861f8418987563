stress: device stress from VDD absent through an aborted and a low-code pulse at the highest VSTIM
* ------------------------------------------------------------------------------
* stress.sp  power-up, aborted pulse, reset and a low-code pulse
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.param code=63 code_late=10 tcode=59.88479u range=1 trim_lo=16 trim_hi=16 test_v=0.6 test_r=1k
.param tclk0=21.5u trstn=21.68436u
.include channel.inc
* Gear keeps trapezoidal ringing out of the peaks. The looser charge tolerance
* cuts the run by a third and moved no peak by more than 18 mV at tt.
.options method=gear chgtol=1e-13

* Supplies
* VSTIM stands at its full value for 20 us with VDD absent, CLK stopped and
* both level shifters started in the anode-on state, which only the hold-off
* can correct.
vvstim vstim 0 {vstim}
vvdd   vdd   0 pwl(0 0 20u 0 21u {vdd})
.ic v(xdut.xano0.la)={vstim-3} v(xdut.xano0.lb)={vstim} v(xdut.xano1.la)={vstim-3} v(xdut.xano1.lb)={vstim}
* Both electrodes and the load start empty, so no figure rests on the levels
* that an operating point would pick for them.
.ic v(e0)=0 v(e1)=0 v(nload)=0

* State sequence
* Falling edge k of CLK is at tclk0 + 36.873 ns + k x 73.746 ns. RESET at
* k = 100, ARM at 152 and PH_A at CODE 63 from 179, aborted by REST at 450
* and followed by RESET at 477, which must wait for the dwell. CODE turns to
* 10 at k = 520. ARM at 600 and a 9 us PH_A from 627, which leaves the load
* below the dropout point, so the handover of PH_B_PASSIVE (GAP at 749,
* PH_B_PASSIVE at 776) lifts the cathode above VSTIM by the charge left.
* HOLD_E1 at 884 and REST at 925.
vstate3 st3 0 pwl(0.00000u 0 86.72834u 0 86.73034u {vdd} 89.75192u {vdd} 89.75392u 0)
vstate2 st2 0 pwl(0.00000u 0 34.73741u 0 34.73941u {vdd} 54.72257u {vdd} 54.72457u 0 67.77562u 0 67.77762u {vdd} 76.77263u {vdd} 76.77463u 0 78.76377u 0 78.76577u {vdd} 86.72834u {vdd} 86.73034u 0)
vstate1 st1 0 pwl(0.00000u 0 32.74627u 0 32.74827u {vdd} 34.73741u {vdd} 34.73941u 0 65.78447u 0 65.78647u {vdd} 67.77562u {vdd} 67.77762u 0 76.77263u 0 76.77463u {vdd} 89.75192u {vdd} 89.75392u 0)
vstate0 st0 0 pwl(0.00000u 0 20.00000u 0 21.00000u {vdd} 28.91147u {vdd} 28.91347u 0 54.72257u 0 54.72457u {vdd} 56.71372u {vdd} 56.71572u 0 76.77263u 0 76.77463u {vdd})

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.tran 20n 89.95u
.end
