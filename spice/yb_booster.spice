* ------------------------------------------------------------------------------
* yb_booster.spice  five-transistor OTA driving the cascode gate
* ------------------------------------------------------------------------------
.subckt yb_booster VDD VSS VPT VREG SUM CG BEN BEN_N

* Tail
* 400 units of 20 nA on VPT give 8 uA, which slews the cascode gate at about
* 2 V/us, inside the 0.5 us budget at a phase start.
xtail  TL  VPT  TS   VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=400 ad=0.12 as=0.12 pd=1.42 ps=1.42
xten   TS  BEN_N VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair and load
* PMOS pair for inputs near 0.3 V. SUM drives the inverting side.
xinp   XP  VREG TL   VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn   CG  SUM  TL   VDD   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xldp   XP  XP   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn   CG  XP   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation
* The dominant pole sits on CG. 3.4 pF sets unity gain near 5 MHz, below the
* summing-node pole at code 1 of the low range.
xcc    VSS CG VSS VSS      sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Off state
xoff   CG  BEN_N VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends yb_booster
