pulse_hi: high-range charge-balanced pulse, 248 uA into 2.5 nF
* ------------------------------------------------------------------------------
* pulse_hi.sp  high-range pulse with passive balancing phase
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=6.0
.param code5=0 code4=1 code3=1 code2=1 code1=1 code0=1 range=1
.param trstn=0.18437u
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* REST, RESET, REST, ARM, PH_A, GAP, PH_B_PASSIVE, HOLD_E1, REST
vstate3 st3 0 pwl(0.00000u 0 56.01009u 0 56.01209u {vdd} 59.03367u {vdd} 59.03567u 0)
vstate2 st2 0 pwl(0.00000u 0 6.01030u 0 6.01230u {vdd} 25.99547u {vdd} 25.99747u 0 36.02492u 0 36.02692u {vdd} 56.01009u {vdd} 56.01209u 0)
vstate1 st1 0 pwl(0.00000u 0 4.01916u 0 4.02116u {vdd} 6.01030u {vdd} 6.01230u 0 25.99547u 0 25.99747u {vdd} 59.03367u {vdd} 59.03567u 0)
vstate0 st0 0 pwl(0.00000u {vdd} 2.98671u {vdd} 2.98871u 0 3.87166u 0 3.87366u {vdd} 4.01916u {vdd} 4.02116u 0 25.99547u 0 25.99747u {vdd})

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.save i(vload) i(vvdd) i(vvstim)
.tran 20n 59.5u
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt i(vload) i(vvdd) i(vvstim)
.endc
.end
