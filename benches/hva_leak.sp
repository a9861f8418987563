hva_leak: gate drift of a blocking adapter with its divider floating
* ------------------------------------------------------------------------------
* hva_leak.sp  divider leakage of the high-voltage adapter
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0
.options method=gear

* Supplies and reference
vvstim vstim 0 {vstim}
vvdd   vdd   0 pwl(0 0 1u {vdd})
iiref  vdd   vbn 5u
xref   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Reset, then block with E at VSTIM
* The divider is left floating for 2 s. Steps grow to 20 ms once the edges
* have passed, so the run takes a few hundred points.
vrg    rgs  0 pwl(0 0 2u 0 2.002u {vstim-1.4} 4u {vstim-1.4} 4.002u 0)
vgnd   gnds 0 pwl(0 0 1.5u 0 1.502u {vdd} 5u {vdd} 5.002u 0)
vbld   blds 0 pwl(0 0 5u 0 5.002u {vdd})
vsel   sels 0 0
rrg    rgs  rg     100
rgnd   gnds gnd_en 100
rsel   sels sel_en 100
rbld   blds bld_en 100
vanode anode 0 pwl(0 0 5.2u 0 5.9u {vstim})
rload  anode e 1k
cpad   e 0 1p
iidac  vdd dref 504u
xdref  dref dref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdout  ibus dref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

xdut e ibus vdd 0 vstim rg gnd_en sel_en bld_en vbn yb_hva

.tran 10n 2 0 20m
.control
set num_threads=1
run
let drop_4 = v(e) - v(xdut.n3)
let drop_3 = v(xdut.n3) - v(xdut.n2)
let drop_2 = v(xdut.n2) - v(xdut.n1)
let drop_1 = v(xdut.n1) - v(xdut.bot)
let gate_4 = v(e) - v(xdut.g4)
meas tran g4_early find v(xdut.g4) at=10u
meas tran g3_early find v(xdut.g3) at=10u
meas tran g2_early find v(xdut.g2) at=10u
meas tran g4_late  find v(xdut.g4) at=50m
meas tran g3_late  find v(xdut.g3) at=50m
meas tran g2_late  find v(xdut.g2) at=50m
meas tran top_early_v find drop_4 at=10u
let drift_g4 = (g4_late - g4_early) / 0.04999
let drift_g3 = (g3_late - g3_early) / 0.04999
let drift_g2 = (g2_late - g2_early) / 0.04999
echo "drift_g4_v_per_s = $&drift_g4"
echo "drift_g3_v_per_s = $&drift_g3"
echo "drift_g2_v_per_s = $&drift_g2"
meas tran top_over_s  when drop_4=1.98 rise=1
meas tran gate_over_s when gate_4=1.98 rise=1
wrdata hva_leak.txt v(xdut.g4) v(xdut.g3) v(xdut.g2) v(xdut.von) v(e) drop_4 drop_3 drop_2 drop_1 gate_4
quit
.endc
.end
