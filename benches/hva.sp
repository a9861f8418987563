hva: the adapter alone through power-up, reset, blocking and a 504 uA pulse
* ------------------------------------------------------------------------------
* hva.sp  block testbench of the high-voltage adapter
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=7.0

* Trapezoidal integration rings on the enable edges and shows false stress peaks.
.options method=gear

* Supplies and reference
vvstim vstim 0 pwl(0 0 1u {vstim})
vvdd   vdd   0 pwl(0 0 1.5u 0 2u {vdd})
iiref  vdd   vbn 5u
xref   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Ground-gate rail
* GND_EN and BLD_EN swing to the rail that yb_nonov makes for the ground and
* bleed gates, built here from the same follower.
xfgr   vdd vdd vgr 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsgr   vgr vbn 0 0   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enables
* VSTIM comes up first and VDD at 1.5 us. The divider is reset from 2.5 to
* 4.5 us with E grounded, and the stack blocks from 5 us while E rises. The
* pulse runs from 8 to 13.45 us as the far side falls to 1.5 V. E is grounded
* again, blocks a second rise from 14.5 us, and from 17 us the ground device
* pulls against a far side still at VSTIM + 0.5 V. RG rises to about VSTIM less
* two diodes, as yb_clamp drives it, and GND_EN and BLD_EN to the ground-gate
* rail.
vrg    rgs  0 pwl(0 0 2.5u 0 2.502u {vstim-1.4} 4.5u {vstim-1.4} 4.502u 0)
vgnd   gctl 0 pwl(0 0 2.2u 0 2.202u 1 5u 1 5.002u 0 13.5u 0 13.502u 1 14.5u 1 14.502u 0 17u 0 17.002u 1)
bgnd   gnds 0 v=v(vgr)*v(gctl)
vsel   sels 0 pwl(0 0 8u 0 8.002u {vdd} 13.45u {vdd} 13.452u 0)
vbld   bctl 0 pwl(0 0 5u 0 5.002u 1 7.99u 1 7.992u 0 14.5u 0 14.502u 1 16.99u 1 16.992u 0)
bbld   blds 0 v=v(vgr)*v(bctl)
rrg    rgs  rg     100
rgnd   gnds gnd_en 100
rsel   sels sel_en 100
rbld   blds bld_en 100

* Electrode
* The far side of the load is driven as the other electrode's anode would be,
* rising to VSTIM + 0.5 V in 0.7 us.
vanode anode 0 pwl(0 0 5.2u 0 5.9u {vstim+0.5} 9u {vstim+0.5} 13u 1.5 13.6u 0 15u 0 15.7u {vstim+0.5} 18u {vstim+0.5} 18.7u 0)
rload  anode e 1k
cpad   e 0 1p

* Next stage
* A mirror sinks 504 uA from IBUS as the DAC does.
iidac  vdd dref 504u
xdref  dref dref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdout  ibus dref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cibus  ibus 0 200f

xdut e ibus vdd 0 vstim rg gnd_en sel_en bld_en vbn yb_hva

* Figures
* The gate steps and stack drops are read with E at its highest while the
* stack blocks. The control block writes the raw file the stress scan reads.
.control
set num_threads=1
set filetype=binary
run
let step_4 = v(xdut.g4) - v(xdut.g3)
let step_3 = v(xdut.g3) - v(xdut.g2)
let step_2 = v(xdut.g2) - v(xdut.von)
let drop_4 = v(e) - v(xdut.n3)
let drop_3 = v(xdut.n3) - v(xdut.n2)
let drop_2 = v(xdut.n2) - v(xdut.n1)
let drop_1 = v(xdut.n1) - v(xdut.bot)
meas tran e_block_v      find v(e) at=7.8u
meas tran gate_step_4_v  find step_4 at=7.8u
meas tran gate_step_3_v  find step_3 at=7.8u
meas tran gate_step_2_v  find step_2 at=7.8u
meas tran vds_m4_v       find drop_4 at=7.8u
meas tran vds_m3_v       find drop_3 at=7.8u
meas tran vds_m2_v       find drop_2 at=7.8u
meas tran vds_m1_v       find drop_1 at=7.8u
meas tran von_rest_v     find v(xdut.von) at=4.9u
meas tran von_low_v      min v(xdut.von) from=5u to=20u
meas tran von_high_v     max v(xdut.von) from=5u to=20u
meas tran ibus_ceiling_v find v(xdut.bot) at=12u
meas tran ibus_v         find v(ibus) at=12u
meas tran von_pulse_v    find v(xdut.von) at=12u
meas tran pwell_top_v    max v(xdut.n3)
echo "hva: e_block_v = $&e_block_v"
echo "hva: gate_step_4_v = $&gate_step_4_v"
echo "hva: gate_step_3_v = $&gate_step_3_v"
echo "hva: gate_step_2_v = $&gate_step_2_v"
echo "hva: vds_m4_v = $&vds_m4_v"
echo "hva: vds_m3_v = $&vds_m3_v"
echo "hva: vds_m2_v = $&vds_m2_v"
echo "hva: vds_m1_v = $&vds_m1_v"
echo "hva: von_rest_v = $&von_rest_v"
echo "hva: von_low_v = $&von_low_v"
echo "hva: von_high_v = $&von_high_v"
echo "hva: ibus_ceiling_v = $&ibus_ceiling_v"
echo "hva: ibus_v = $&ibus_v"
echo "hva: von_pulse_v = $&von_pulse_v"
echo "hva: pwell_top_v = $&pwell_top_v"
write stress.raw
quit
.endc

.tran 5n 20u
.end
