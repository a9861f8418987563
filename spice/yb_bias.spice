* ------------------------------------------------------------------------------
* yb_bias.spice  reference mirrors, trim, V_REG and V_DO
* ------------------------------------------------------------------------------
.subckt yb_bias VDD VSS IREF VPT VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0

* Reference
* IREF of 5 uA into five 1/4 units, so every 1/4 unit on IREF copies 1 uA.
xref   IREF IREF VSS VSS    sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pfet reference
* 1 uA into fifty 0.42/2 units gives VPT, so one unit on VPT carries 20 nA.
* Mirrors are built of the same unit because narrow pfets run three times the
* current density of a wide one.
xnpt   VPT IREF VSS VSS    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpt   VPT VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=50 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Low-range unit bias
* 84 + TRIM_LO steps of 20 nA into two unit devices, so code 16 gives 1 uA a unit.
xlb    LB VPT VDD VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=84 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbs   LB ENL VB_LO VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlt0   LT0 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt1   LT1 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt2   LT2 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt3   LT3 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt4   LT4 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls0   LT0 TL0 LB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls1   LT1 TL1 LB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls2   LT2 TL2 LB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls3   LT3 TL3 LB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls4   LT4 TL4 LB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld1   VB_LO VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2   VB_LO VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* High-range unit bias
* 84 + TRIM_HI steps of 80 nA into one unit, 8 uA a unit at code 16.
xhb    HB VPT VDD VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=336 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbs   HB ENH VB_HI VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht0   HT0 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xht1   HT1 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xht2   HT2 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xht3   HT3 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xht4   HT4 VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs0   HT0 TH0 HB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs1   HT1 TH1 HB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs2   HT2 TH2 HB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs3   HT3 TH3 HB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs4   HT4 TH4 HB VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd    VB_HI VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V_REG
* An lvt follower from IREF tracks the unit threshold, so V_REG stays within
* 0.30 V +- 15 mV over corners, just above the unit Vdsat.
xfreg  VDD IREF VREG VSS   sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsreg  VREG IREF VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* V_DO
xndo   VDO VPT VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=50 ad=0.12 as=0.12 pd=1.42 ps=1.42
xddo   VDO VDO VSS VSS    sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends yb_bias
