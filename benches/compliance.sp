compliance: 504 uA into 100 ohm, then into 9.92 kohm
* ------------------------------------------------------------------------------
* compliance.sp  current at 5 V of electrode swing
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=6.0
.param code5=1 code4=1 code3=1 code2=1 code1=1 code0=1 range=1
.param trstn=0.18437u
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* REST, RESET, REST, ARM, PH_A into 100 ohm, REST, ARM, PH_A into 9.92 kohm, REST
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 6.01030u 0 6.01230u {vdd} 25.99547u {vdd} 25.99747u 0 29.01905u 0 29.02105u {vdd} 49.00422u {vdd} 49.00622u 0)
vstate1 st1 0 pwl(0.00000u 0 4.01916u 0 4.02116u {vdd} 6.01030u {vdd} 6.01230u 0 27.02791u 0 27.02991u {vdd} 29.01905u {vdd} 29.02105u 0)
vstate0 st0 0 pwl(0.00000u {vdd} 2.98671u {vdd} 2.98871u 0 3.87166u 0 3.87366u {vdd} 4.01916u {vdd} 4.02116u 0 25.99547u 0 25.99747u {vdd} 27.02791u {vdd} 27.02991u 0 49.00422u 0 49.00622u {vdd})

* Load
* The bench switch shorts 9.82 kohm of the load during the first phase.
vload  e1 nload 0
rlow   nload nmid 100
rhigh  nmid e0 9.82k
sshort nmid e0 ctl 0 loadswitch
vctl   ctl 0 pwl(0 1 27u 1 27.01u 0)
.model loadswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save i(vload) v(e0) v(e1)
.tran 20n 49.5u
.meas tran i_low_load  avg i(vload) from=16.0103u to=25.9955u
.meas tran i_high_load avg i(vload) from=39.0190u to=49.0042u
.meas tran current_error_pct param='abs(i_high_load - i_low_load) / abs(i_low_load) * 100'
.meas tran e0_min_v min v(e0) from=39.0190u to=49.0042u
.end
