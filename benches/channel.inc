* ------------------------------------------------------------------------------
* channel.inc  shared fixture of the whole-channel testbenches
* ------------------------------------------------------------------------------
.include ../spice/yb_channel.spice

* Reference
iiref  0 iref 5u

* Clock
* 13.56 MHz with 2 ns edges. Every logic input changes near a falling edge.
vclk   clks  0 pulse(0 {vdd} 0 2n 2n 34.873n 73.746n)
rclk   clks  clk 100
vrstn  rstns 0 pwl(0 0 {trstn} 0 {trstn+2n} {vdd})
rrstn  rstns rst_n 100
rst3   st3 state3 100
rst2   st2 state2 100
rst1   st1 state1 100
rst0   st0 state0 100

* Amplitude and trim
vcode5 c5 0 {vdd*code5}
vcode4 c4 0 {vdd*code4}
vcode3 c3 0 {vdd*code3}
vcode2 c2 0 {vdd*code2}
vcode1 c1 0 {vdd*code1}
vcode0 c0 0 {vdd*code0}
vrange rg 0 {vdd*range}
rcode5 c5 code5 100
rcode4 c4 code4 100
rcode3 c3 code3 100
rcode2 c2 code2 100
rcode1 c1 code1 100
rcode0 c0 code0 100
rrange rg range 100
vtrim4 t4 0 {vdd}
vtrim0 t0 0 0
rtl4   t4 tl4 100
rtl3   t0 tl3 100
rtl2   t0 tl2 100
rtl1   t0 tl1 100
rtl0   t0 tl0 100
rth4   t4 th4 100
rth3   t0 th3 100
rth2   t0 th2 100
rth1   t0 th1 100
rth0   t0 th0 100

* Test pins
vvtrim vtrim 0 0.6
vtest  tsrc  0 0.6
rtest  tsrc  test 1k
cdrop  dropout 0 10f

* Electrode pads
cpad0  e0 0 1p
cpad1  e1 0 1p

xdut vdd 0 vstim e0 e1 iref clk rst_n state3 state2 state1 state0
+ code5 code4 code3 code2 code1 code0 range tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0
+ test vtrim dropout yb_channel
