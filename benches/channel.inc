* ------------------------------------------------------------------------------
* channel.inc  shared fixture of the whole-channel testbenches
* ------------------------------------------------------------------------------
.include ../spice/yb_channel.spice

* Logic co-simulation
* The RTL of yb_logic runs in Icarus behind the bridges of its subcircuit.
.model yb_logic_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model yb_logic_dac  dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model yb_logic_dacn dac_bridge (out_low={vdd} out_high=0 t_rise=50p t_fall=50p)
.model yb_logic_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/logic/yb_logic.vvp"] delay=0.3n)

* Reference
iiref  0 iref 5u

* Clock
* 13.56 MHz with 2 ns edges from tclk0 on. Every logic input changes near a
* falling edge.
vclk   clks  0 pulse(0 {vdd} {tclk0} 2n 2n 34.873n 73.746n)
rclk   clks  clk 100
vrstn  rstns 0 pwl(0 0 {trstn} 0 {trstn+2n} {vdd})
rrstn  rstns rst_n 100
rst3   st3 state3 100
rst2   st2 state2 100
rst1   st1 state1 100
rst0   st0 state0 100

* Amplitude and trim
* CODE changes from code to code_late at tcode. Bit k of an integer is given by
* bit(value, k).
.func bit(value, index) {floor(value/pow(2,index)) - 2*floor(value/pow(2,index+1))}
vcode5 c5 0 pwl(0 {vdd*bit(code,5)} {tcode} {vdd*bit(code,5)} {tcode+2n} {vdd*bit(code_late,5)})
vcode4 c4 0 pwl(0 {vdd*bit(code,4)} {tcode} {vdd*bit(code,4)} {tcode+2n} {vdd*bit(code_late,4)})
vcode3 c3 0 pwl(0 {vdd*bit(code,3)} {tcode} {vdd*bit(code,3)} {tcode+2n} {vdd*bit(code_late,3)})
vcode2 c2 0 pwl(0 {vdd*bit(code,2)} {tcode} {vdd*bit(code,2)} {tcode+2n} {vdd*bit(code_late,2)})
vcode1 c1 0 pwl(0 {vdd*bit(code,1)} {tcode} {vdd*bit(code,1)} {tcode+2n} {vdd*bit(code_late,1)})
vcode0 c0 0 pwl(0 {vdd*bit(code,0)} {tcode} {vdd*bit(code,0)} {tcode+2n} {vdd*bit(code_late,0)})
vrange rg 0 {vdd*range}
rcode5 c5 code5 100
rcode4 c4 code4 100
rcode3 c3 code3 100
rcode2 c2 code2 100
rcode1 c1 code1 100
rcode0 c0 code0 100
rrange rg range 100
vtl4   tl4s 0 {vdd*bit(trim_lo,4)}
vtl3   tl3s 0 {vdd*bit(trim_lo,3)}
vtl2   tl2s 0 {vdd*bit(trim_lo,2)}
vtl1   tl1s 0 {vdd*bit(trim_lo,1)}
vtl0   tl0s 0 {vdd*bit(trim_lo,0)}
vth4   th4s 0 {vdd*bit(trim_hi,4)}
vth3   th3s 0 {vdd*bit(trim_hi,3)}
vth2   th2s 0 {vdd*bit(trim_hi,2)}
vth1   th1s 0 {vdd*bit(trim_hi,1)}
vth0   th0s 0 {vdd*bit(trim_hi,0)}
rtl4   tl4s tl4 100
rtl3   tl3s tl3 100
rtl2   tl2s tl2 100
rtl1   tl1s tl1 100
rtl0   tl0s tl0 100
rth4   th4s th4 100
rth3   th3s th3 100
rth2   th2s th2 100
rth1   th1s th1 100
rth0   th0s th0 100

* Test pins
* TEST is fed from test_v through test_r.
vvtrim vtrim 0 0.6
vtest  tsrc  0 {test_v}
rtest  tsrc  test {test_r}
cdrop  dropout 0 10f
cready ready   0 10f
cdone  trim_done 0 10f
cq4    trim_q4 0 10f
cq3    trim_q3 0 10f
cq2    trim_q2 0 10f
cq1    trim_q1 0 10f
cq0    trim_q0 0 10f

* Electrode pads
cpad0  e0 0 1p
cpad1  e1 0 1p

xdut vdd 0 vstim e0 e1 iref clk rst_n state3 state2 state1 state0
+ code5 code4 code3 code2 code1 code0 range tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0
+ test vtrim dropout ready trim_done trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 yb_channel
