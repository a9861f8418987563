compliance: 504 uA into 100 ohm, then into a load that drops 5 V
* ------------------------------------------------------------------------------
* compliance.sp  current at 5 V of electrode swing
* ------------------------------------------------------------------------------
* The compliance command sets trim_hi from a trim sweep and rhigh from the
* trimmed current before it runs this deck.
.param vdd=1.8 vstim=6.0
.param code=63 code_late=63 tcode=1 range=1 trim_lo=16 trim_hi=16
.param tclk0=0 trstn=0.18437u rhigh=9.82k
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* Falling edge k of CLK is at 36.873 ns + k x 73.746 ns. RESET at k = 100,
* ARM at 152, PH_A into 100 ohm at 179, REST at 450, ARM at 477, PH_A into
* the full load at 504 and REST at 775.
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 13.23741u 0 13.23941u {vdd} 33.22257u {vdd} 33.22457u 0 37.20486u 0 37.20686u {vdd} 57.19002u {vdd} 57.19202u 0)
vstate1 st1 0 pwl(0.00000u 0 11.24627u 0 11.24827u {vdd} 13.23741u {vdd} 13.23941u 0 35.21372u 0 35.21571u {vdd} 37.20486u {vdd} 37.20686u 0)
vstate0 st0 0 pwl(0.00000u {vdd} 7.41147u {vdd} 7.41347u 0 33.22257u 0 33.22457u {vdd} 35.21372u {vdd} 35.21571u 0 57.19002u 0 57.19202u {vdd})

* Load
* The bench switch shorts rhigh during the first phase.
vload  e1 nload 0
rlow   nload nmid 100
rhigh  nmid e0 {rhigh}
sshort nmid e0 ctl 0 loadswitch
vctl   ctl 0 pwl(0 1 34u 1 34.01u 0)
.model loadswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save i(vload) v(e0) v(e1) v(dropout)
.tran 20n 57.7u
.meas tran i_low_load  avg i(vload) from=23.2226u to=33.2226u
.meas tran i_high_load avg i(vload) from=47.1900u to=57.1900u
.meas tran swing_low   avg par('v(e1) - v(e0)') from=23.2226u to=33.2226u
.meas tran swing_high  avg par('v(e1) - v(e0)') from=47.1900u to=57.1900u
.meas tran drop_low    max v(dropout) from=13.3u to=33.2226u
.meas tran drop_high   max v(dropout) from=37.3u to=57.1900u
.end
