* ------------------------------------------------------------------------------
* yb_booster.spice  five-transistor OTA driving the cascode gate
* ------------------------------------------------------------------------------
.subckt yb_booster VDD VSS VPB VREG SUM CG BEN BEN_N

* Tail
* Nine copies of the VPB diode give about 8 uA, which slews the cascode gate at
* about 2 V/us, inside the 0.5 us budget at a phase start. Each copy is its own
* instance, so each draws its own mismatch.
* The enable switch sits at the tail's drain, so the tail's sources and gates
* never move. Switched at the source, the tail drew its channel charge from TL
* at turn-on and took TL to -0.8 V while kicking VPB up by 0.26 V.
xtail0  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8  TD  VPB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xten    TL  BEN_N TD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail forms its channel as VDD comes up, and TD has no other path while
* the switch is open, so 0.5 pF to VDD supplies that charge. Without it TD fell
* to -0.77 V at power-up.
xctd    VDD TD           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Input pair and load
* PMOS pair for inputs near 0.3 V, at gm/ID 17 with 4 uA a side (gmid pfet_01v8
* tt L=0.5 id/W=2e-07). SUM drives the inverting side.
xinp   XP  VREG TL   VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn   CG  SUM  TL   VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xldp   XP  XP   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn   CG  XP   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation
* The dominant pole sits on CG. 3.4 pF sets unity gain near 2.4 MHz, well below the
* summing-node pole at code 1 of the low range.
xcc    VSS CG VSS VSS      sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Off state
* CG and TL are pulled down while the booster is off. TD then sits at VDD
* through the tail itself.
xoff   CG  BEN_N VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoff  TL  BEN_N VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends yb_booster
