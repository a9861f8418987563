trim_channel: full-scale trim search of one range on the whole channel
* ------------------------------------------------------------------------------
* trim_channel.sp  the logic's trim search on the whole channel
* ------------------------------------------------------------------------------
* range 0 runs TRIM_LO, range 1 TRIM_HI. TEST is fed from 1.5 V through the
* bench resistor of the range (14.3 kohm low, 1.79 kohm high) and VTRIM is
* 0.6 V. The TRIM pins hold code 16 throughout; the search register sets the
* bias while the trim state lasts and keeps the code found once the search ends.
.param vdd=1.8 vstim=6.0 range=0
.param code=0 code_late=0 tcode=1 trim_lo=16 trim_hi=16
.param test_v=1.5 test_r={range ? 1.79k : 14.3k} ideal_a={range ? 504u : 63u}
.param tclk0=0 trstn=0.18437u
.include channel.inc

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* State sequence
* Falling edge k of CLK is at 36.873 ns + k x 73.746 ns. REST from RST_N, the
* trim state of the range from k = 4. The state is taken at the second rising
* edge after it changes and the search starts at the next, so its five
* decisions fall on rising edges 71, 135, 199, 263 and 327. The figures are
* read at falling edge 367, 40 clocks after the last decision.
vstate3 st3 0 pwl(0 0 0.33186u 0 0.33386u {vdd})
vstate2 st2 0 0
vstate1 st1 0 0
vstate0 st0 0 pwl(0 {vdd} 0.33186u {vdd} 0.33386u {vdd*range})

* The electrodes start empty, so the analog state at t = 0 does not rest on an
* operating point.
.ic v(e0)=0 v(e1)=0

* Full-scale error: the current into TEST at the code found, against code 63
* of the range. A probe only; it loads no node.
bfserr fserr 0 v={100/ideal_a}*abs(({test_v} - v(test))/{test_r} - {ideal_a})

.save v(fserr) v(test) v(trim_done) v(trim_q4) v(trim_q3) v(trim_q2) v(trim_q1) v(trim_q0) v(vdd)
.control
* The comparator regenerates within a few hundred ps; at the relaxed xtrtol of
* the other whole-channel testbenches the step control resolves its inputs only
* to about 25 mV, so trtol is 1 here, as in the block trim testbench.
unset xtrtol
option trtol=1
tran 20n 27.2u
meas tran fs_error_pct find v(fserr) at=27.10666u
meas tran done_end_v find v(trim_done) at=27.10666u
meas tran q4_v find v(trim_q4) at=27.10666u
meas tran q3_v find v(trim_q3) at=27.10666u
meas tran q2_v find v(trim_q2) at=27.10666u
meas tran q1_v find v(trim_q1) at=27.10666u
meas tran q0_v find v(trim_q0) at=27.10666u

* TRIM_DONE reads 1 above 0.9 VDD, 0 below 0.1 VDD and 0.5 between. TRIM_Q is
* the code on its pins.
meas tran supply_v find v(vdd) at=27.10666u
let trim_done = ((done_end_v gt 0.9*supply_v) + (done_end_v gt 0.1*supply_v))/2
let trim_q = 16*(q4_v gt supply_v/2) + 8*(q3_v gt supply_v/2) + 4*(q2_v gt supply_v/2) + 2*(q1_v gt supply_v/2) + (q0_v gt supply_v/2)
print trim_done trim_q
.endc
.end
