* ------------------------------------------------------------------------------
* yb_bias.spice  reference mirrors, trim, V_REG and V_DO
* ------------------------------------------------------------------------------
.subckt yb_bias VDD VSS IREF VPT VPB VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0

* Reference
* IREF of 5 uA into W/L = 10/16. Each 2/16 nfet on IREF copies about 0.87 uA,
* and 32 um2 of gate at gm/ID 10.6 keeps every such copy within about 1%
* (gmid nfet_01v8 tt L=8 id/W=5e-07, the nearest length in the table).
xref    IREF   IREF   VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Pfet reference
* 4/8 pfet diode at gm/ID 7.8 (gmid pfet_01v8 tt L=8 id/W=2.5e-07). Legs are
* whole copies of it, so narrow-width effects cancel.
xnpt    VPT    IREF   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpt    VPT    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Booster reference
* A diode of its own, so the booster tail's gate and drain swings at a phase
* start never reach the trim reference that sets the unit currents.
xnpb    VPB    IREF   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpb    VPB    VPB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control inverters
xipenl  ENL_N  ENL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinenl  ENL_N  ENL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipenh  ENH_N  ENH    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinenh  ENH_N  ENH    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl4  TL4_N  TL4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl4  TL4_N  TL4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl3  TL3_N  TL3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl3  TL3_N  TL3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl2  TL2_N  TL2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl2  TL2_N  TL2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl1  TL1_N  TL1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl1  TL1_N  TL1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl0  TL0_N  TL0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl0  TL0_N  TL0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth4  TH4_N  TH4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth4  TH4_N  TH4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth3  TH3_N  TH3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth3  TH3_N  TH3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth2  TH2_N  TH2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth2  TH2_N  TH2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth1  TH1_N  TH1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth1  TH1_N  TH1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth0  TH0_N  TH0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth0  TH0_N  TH0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Low-range unit bias
* The base leg is 84% of full scale. Each trim unit is four 0.42/20 pfets in
* series, about 22 nA or 1.1% of the 2 uA that two unit devices take at code 16.
* Pfet switches pass the leg currents down to VB_LO without a threshold drop.
xlb     LB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbs    LB     ENL_N  VB_LO  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla0    LA0    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb0    LC0    VPT    LA0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlc0    LD0    VPT    LC0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld0    LT0    VPT    LD0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls0    LB     TL0_N  LT0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla1    LA1    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb1    LC1    VPT    LA1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlc1    LD1    VPT    LC1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld1    LT1    VPT    LD1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls1    LB     TL1_N  LT1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla2    LA2    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb2    LC2    VPT    LA2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlc2    LD2    VPT    LC2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld2    LT2    VPT    LD2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls2    LB     TL2_N  LT2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla3    LA3    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb3    LC3    VPT    LA3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlc3    LD3    VPT    LC3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld3    LT3    VPT    LD3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls3    LB     TL3_N  LT3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla4    LA4    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb4    LC4    VPT    LA4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlc4    LD4    VPT    LC4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld4    LT4    VPT    LD4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls4    LB     TL4_N  LT4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld1    VB_LO  VB_LO  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2    VB_LO  VB_LO  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* High-range unit bias
* The same base leg four times over, and trim units of one 0.42/20 pfet, about
* 87 nA or 1.1% of the 8 uA that one unit device takes at code 16.
xhb     HB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhbs    HB     ENH_N  VB_HI  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xht0    HT0    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs0    HB     TH0_N  HT0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xht1    HT1    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs1    HB     TH1_N  HT1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xht2    HT2    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs2    HB     TH2_N  HT2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xht3    HT3    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs3    HB     TH3_N  HT3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xht4    HT4    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs4    HB     TH4_N  HT4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd     VB_HI  VB_HI  VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V_REG
* An lvt follower from IREF tracks the unit threshold, so V_REG stays near
* 0.30 V over corners, just above the unit Vdsat.
xfreg   VDD    IREF   VREG   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsreg   VREG   IREF   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_DO
* A diode 0.2 V above V_REG, so a passive phase hands over before the cascode
* runs out of drain voltage.
xndo    VDO    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddo    VDO    VDO    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends yb_bias
