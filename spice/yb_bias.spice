* ------------------------------------------------------------------------------
* yb_bias.spice  reference mirrors, trim, V_REG and V_DO
* ------------------------------------------------------------------------------
.subckt yb_bias VDD VSS IREF VPT VPB VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 VBN

* Reference
* IREF of 5 uA into W/L = 10/16 behind 36 kohm of poly. Each 2/16 nfet on VBN
* copies about 1 uA, and 32 um2 of gate at gm/ID 10.6 keeps every such copy
* within about 1% (gmid nfet_01v8 tt L=8 id/W=5e-07, the nearest length in the
* table). The drop across the resistor sets V_DO above V_REG.
xrdo      IREF   VBN    VSS        sky130_fd_pr__res_high_po w=0.35 l=36
xref      VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Pfet reference
* 4/8 pfet diode at gm/ID 7.8 (gmid pfet_01v8 tt L=8 id/W=2.5e-07). Base legs
* are separate copies of it, so narrow-width effects cancel and each copy draws
* its own mismatch.
xnpt      VPT    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpt      VPT    VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The transmission-gate selects hold LB and HB close to VB_LO and VB_HI, so
* the DAC's phase-start kick reaches the base legs' drains in full and, through
* their gate capacitance, VPT. 2 pF to VDD holds VPT, where without it the
* low-range current fell 3% under its final value 1 us into the phase and
* settle_lo read 1.42 us at tt (0.91 us with it, pulse_lo cut at 16 us).
xcpt      VPT    VDD         sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Booster reference
* A diode of its own, so the booster tail's gate and drain swings at a phase
* start never reach the trim reference that sets the unit currents.
xnpb      VPB    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpb      VPB    VPB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control inverters
xipenl    ENL_N  ENL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinenl    ENL_N  ENL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipenh    ENH_N  ENH    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinenh    ENH_N  ENH    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl4    TL4_N  TL4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl4    TL4_N  TL4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl3    TL3_N  TL3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl3    TL3_N  TL3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl2    TL2_N  TL2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl2    TL2_N  TL2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl1    TL1_N  TL1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl1    TL1_N  TL1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptl0    TL0_N  TL0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xintl0    TL0_N  TL0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth4    TH4_N  TH4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth4    TH4_N  TH4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth3    TH3_N  TH3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth3    TH3_N  TH3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth2    TH2_N  TH2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth2    TH2_N  TH2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth1    TH1_N  TH1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth1    TH1_N  TH1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipth0    TH0_N  TH0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinth0    TH0_N  TH0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Trim reference
* ------------------------------------------------------------------------------
* Every trim leg is a single 0.42/20 pfet on a diode of its own, 42 of the
* same device at 0.87 uA, so a leg of weight one carries 21 nA, 1% of the
* low-range full scale. A leg has no inner node, and its drain always sees an
* nfet that is on, so the drain is refilled from either side while VPTRIM
* settles after VDD comes up. A small node reached only through pfets is
* pulled several volts below ground there, as the long channel beside it turns
* on.
xntrim    VPTRIM VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtrim    VPTRIM VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcptrim   VPTRIM VDD         sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Low-range unit bias
* ------------------------------------------------------------------------------
* The base leg is 84% of full scale and a trim unit 1% of the 2 uA that the
* two diodes take at code 16. The binary trim weights are copies made with m,
* which share one mismatch draw. Their matching is of no concern: a step is 1%
* of full scale and the search settles on whatever the steps are, while
* separate copies tripled the simulation cost of the cell.
*
* Every leg runs at all times. A deselected trim leg and a disabled range are
* steered into VSS through an nfet. Each select is a transmission gate, because
* its pfet alone cannot refill a drain pulled below ground and its nfet alone
* does not turn on at ss_cold with LB near 1 V.
xlb0      LB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb1      LB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbs      LB     ENL_N  VB_LO  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbn      LB     ENL    VB_LO  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbx      LB     ENL_N  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xlt0      LT0    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls0      LB     TL0_N  LT0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln0      LB     TL0    LT0    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlx0      VSS    TL0_N  LT0    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlt1      LT1    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls1      LB     TL1_N  LT1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln1      LB     TL1    LT1    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlx1      VSS    TL1_N  LT1    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlt2      LT2    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls2      LB     TL2_N  LT2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln2      LB     TL2    LT2    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlx2      VSS    TL2_N  LT2    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlt3      LT3    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls3      LB     TL3_N  LT3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln3      LB     TL3    LT3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlx3      VSS    TL3_N  LT3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlt4      LT4    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls4      LB     TL4_N  LT4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln4      LB     TL4    LT4    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlx4      VSS    TL4_N  LT4    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Low-range diodes
* Two near copies of the 0.5/4 unit (gmid nfet_01v8 tt L=4 id/W=2e-06). W is
* 0.49 um so that trim code 16 gives full scale at tt: an operating point with a
* unit's drain at 0.3 V gives 1.000 uA at code 16 and 0.97% a step.
xdlo0     VB_LO  VB_LO  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.49 l=4 ad=0.142 as=0.142 pd=1.56 ps=1.56
xdlo1     VB_LO  VB_LO  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.49 l=4 ad=0.142 as=0.142 pd=1.56 ps=1.56

* ------------------------------------------------------------------------------
* High-range unit bias
* ------------------------------------------------------------------------------
* The same base leg four times over into a diode of half a unit, so a unit takes
* 8 uA from 4 uA of bias and the diode's small gate keeps VB_HI fast. A trim
* unit is two legs of the low range, about 40 nA or 1% of the 4 uA that the
* diode takes at code 16. The trim weights are copies made with m, as above.
xhb0      HB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb1      HB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb2      HB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb3      HB     VPT    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhbs      HB     ENH_N  VB_HI  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbn      HB     ENH    VB_HI  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbx      HB     ENH_N  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xht0      HT0    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs0      HB     TH0_N  HT0    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn0      HB     TH0    HT0    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhx0      VSS    TH0_N  HT0    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xht1      HT1    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs1      HB     TH1_N  HT1    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn1      HB     TH1    HT1    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhx1      VSS    TH1_N  HT1    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xht2      HT2    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs2      HB     TH2_N  HT2    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn2      HB     TH2    HT2    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhx2      VSS    TH2_N  HT2    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xht3      HT3    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs3      HB     TH3_N  HT3    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn3      HB     TH3    HT3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhx3      VSS    TH3_N  HT3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xht4      HT4    VPTRIM VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhs4      HB     TH4_N  HT4    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn4      HB     TH4    HT4    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhx4      VSS    TH4_N  HT4    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* High-range diode
* About half a 2/2 unit at 4 uA (gmid nfet_01v8 tt L=2 id/W=4e-06). W is
* 1.045 um so that trim code 16 gives full scale at tt: the same operating point
* gives 8.08 uA at code 16 and 0.96% a step.
xdhi      VB_HI  VB_HI  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.045 l=2 ad=0.303 as=0.303 pd=2.67 ps=2.67

* ------------------------------------------------------------------------------
* Headroom references
* ------------------------------------------------------------------------------
* V_REG
* An lvt follower from VBN tracks the unit threshold, so V_REG stays near
* 0.30 V over corners, just above the unit Vdsat.
xfreg     VDD    VBN    VREG   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsreg     VREG   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_DO
* A copy of the V_REG follower driven from IREF, so V_DO sits 5 uA x 36 kohm,
* about 0.16 V, above V_REG. That covers the cascode Vdsat and the output switch
* at 504 uA, starts a passive handover early enough that the DAC keeps its
* current while the ground path still holds the electrode, and keeps V_DO about
* 0.1 V under the IBUS ceiling at ss_cold.
xfdo      VDD    IREF   VDO    VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsdo      VDO    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends yb_bias
