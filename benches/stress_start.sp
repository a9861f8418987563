stress_start: device stress from charged electrodes with VDD absent
* ------------------------------------------------------------------------------
* stress_start.sp  charged electrodes at power-up and a pulse asked early
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.param code=63 code_late=63 tcode=1 range=1 trim_lo=16 trim_hi=16 test_v=0.6 test_r=1k
.param tclk0=21.5u trstn=21.68436u
.include channel.inc
.options method=gear chgtol=1e-13

* Supplies
vvstim vstim 0 {vstim}
vvdd   vdd   0 pwl(0 0 20u 0 21u {vdd})

* Starting charge
* VDD has been lost with E1 at VSTIM and E0 at VSTIM/2, both level shifters in
* the anode-on state. The V_ON capacitors still hold their charge, and each
* gate sits on the divider's ratios from V_ON to its electrode, read from the
* gate steps of the stress run (0.272, 0.544 and 0.827 from G2 up).
.param von0={vdd-0.4} e0s={vstim/2} e1s={vstim}
.ic v(xdut.xano0.la)={vstim-3} v(xdut.xano0.lb)={vstim} v(xdut.xano1.la)={vstim-3} v(xdut.xano1.lb)={vstim}
.ic v(e0)={e0s} v(e1)={e1s} v(nload)={e1s}
.ic v(xdut.xhva0.von)={von0} v(xdut.xhva0.g2)={von0+0.272*(e0s-von0)}
+ v(xdut.xhva0.g3)={von0+0.544*(e0s-von0)} v(xdut.xhva0.g4)={von0+0.827*(e0s-von0)}
.ic v(xdut.xhva1.von)={von0} v(xdut.xhva1.g2)={von0+0.272*(e1s-von0)}
+ v(xdut.xhva1.g3)={von0+0.544*(e1s-von0)} v(xdut.xhva1.g4)={von0+0.827*(e1s-von0)}

* State sequence
* Falling edge k of CLK is at tclk0 + 36.873 ns + k x 73.746 ns. REST as VDD
* comes up, PH_A asked at k = 60, long before the first divider restore
* (k = 136), and RESET from k = 110, which holds the restore.
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 25.96063u 0 25.96263u {vdd} 29.64793u {vdd} 29.64993u 0)
vstate1 st1 0 0
vstate0 st0 0 pwl(0.00000u 0 20.00000u 0 21.00000u {vdd} 25.96063u {vdd} 25.96263u 0)

* Load
vload  e1 nload 0
cload  nload e0 2.5n

.tran 20n 34u
.end
