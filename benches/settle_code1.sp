settle_code1: low-range PH_A at code 1, 1 uA into 40 kohm and 2.5 nF
* ------------------------------------------------------------------------------
* settle_code1.sp  settling of the smallest low-range current
* ------------------------------------------------------------------------------
* The sequence of pulse_lo up to the end of its first phase, at code 1. The
* run stops 19.76 us into PH_A, past the window over which the final current
* is averaged.
.param vdd=1.8 vstim=6.0
.param code=1 code_late=1 tcode=1 range=0 trim_lo=16 trim_hi=16 test_v=0.6 test_r=1k
.param tclk0=0 trstn=0.18437u
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* Falling edge k of CLK is at 36.873 ns + k x 73.746 ns. REST from RST_N,
* RESET at k = 100 (the divider is restored 136 clocks after RST_N), ARM at
* k = 152 and PH_A at 179, held to the end of the run.
* REST, RESET, ARM, PH_A
vstate3 st3 0 0
vstate2 st2 0 pwl(0.00000u 0 13.23741u 0 13.23941u {vdd})
vstate1 st1 0 pwl(0.00000u 0 11.24627u 0 11.24827u {vdd} 13.23741u {vdd} 13.23941u 0)
vstate0 st0 0 pwl(0.00000u {vdd} 7.41147u {vdd} 7.41347u 0)

* Load
vload  e1 nload 0
rload  nload nmid 40k
cload  nmid e0 2.5n
* The electrodes and the load start empty, so the analog state at t = 0 does
* not rest on an operating point.
.ic v(e0)=0 v(e1)=0 v(nload)=0 v(nmid)=0

.save i(vload) i(vvdd) i(vvstim)
.tran 20n 33u
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt i(vload) i(vvdd) i(vvstim)
.endc
.end
