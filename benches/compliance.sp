compliance: 504 uA into 100 ohm, then into a load that drops 5 V
* ------------------------------------------------------------------------------
* compliance.sp  current at 5 V of electrode swing
* ------------------------------------------------------------------------------
* The compliance command sets trim_hi from a trim sweep and rhigh from the
* trimmed current before it runs this deck.
.param vdd=1.8 vstim=6.0
.param code=63 code_late=63 tcode=1 range=1 trim_lo=16 trim_hi=16 test_v=0.6 test_r=1k
.param tclk0=0 trstn=0.18437u rhigh=9.82k
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* Falling edge k of CLK is at 36.873 ns + k x 73.746 ns. RESET at k = 100,
* ARM at 152, PH_A into 100 ohm at 179, REST at 315, ARM at 342, PH_A into
* the full load at 369 and REST at 505. The load is resistive, so a phase of
* 10 us holds its current as well as one of 20 us.
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 13.23741u 0 13.23941u {vdd} 23.26686u {vdd} 23.26886u 0 27.24915u 0 27.25115u {vdd} 37.27860u {vdd} 37.28060u 0)
vstate1 st1 0 pwl(0.00000u 0 11.24627u 0 11.24827u {vdd} 13.23741u {vdd} 13.23941u 0 25.25801u 0 25.26001u {vdd} 27.24915u {vdd} 27.25115u 0)
vstate0 st0 0 pwl(0.00000u {vdd} 7.41147u {vdd} 7.41347u 0 23.26686u 0 23.26886u {vdd} 25.25801u {vdd} 25.26001u 0 37.27860u 0 37.28060u {vdd})

* Load
* The bench switch shorts rhigh during the first phase.
vload  e1 nload 0
rlow   nload nmid 100
rhigh  nmid e0 {rhigh}
sshort nmid e0 ctl 0 loadswitch
vctl   ctl 0 pwl(0 1 24u 1 24.01u 0)
.model loadswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* The electrodes and the load start empty, so the analog state at t = 0 does
* not rest on an operating point.
.ic v(e0)=0 v(e1)=0 v(nload)=0 v(nmid)=0

.save i(vload) v(e0) v(e1) v(dropout)
.tran 20n 37.8u
.meas tran i_low_load  avg i(vload) from=17.2374u to=23.2469u
.meas tran i_high_load avg i(vload) from=31.2492u to=37.2586u
.meas tran swing_low   avg par('v(e1) - v(e0)') from=17.2374u to=23.2469u
.meas tran swing_high  avg par('v(e1) - v(e0)') from=31.2492u to=37.2586u
.meas tran drop_low    max v(dropout) from=13.3u to=23.2469u
.meas tran drop_high   max v(dropout) from=27.31u to=37.2586u
.end
