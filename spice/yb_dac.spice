* ------------------------------------------------------------------------------
* yb_dac.spice  6-bit two-range current DAC with output cascode
* ------------------------------------------------------------------------------
.subckt yb_dac IBUS TEST VSS VB_LO VB_HI CG SUM OI OT
+ BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2 BH1 BH0

* Low-range units
* Bit k is one instance of its 2^k units. m makes the copies and the kit's
* mult divides the mismatch, so the bit draws the spread of 2^k independent
* units. 0.5/4 um at 1 uA gives gm/ID 7.4 and Vdsat 0.23 V (gmid nfet_01v8 tt
* L=4 id/W=2e-06). The gate area is kept small because the units' channel
* charge, released when their drains rise at a phase start, lifts VB_LO; a
* small VB_LO capacitance recovers in about 50 ns.
xul0   DL0  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xul1   DL1  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xul2   DL2  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xul3   DL3  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xul4   DL4  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xul5   DL5  VB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32

* High-range units
* 2/2 um at 8 uA, the same Vdsat and twice the area of a low-range unit
* (gmid nfet_01v8 tt L=2 id/W=4e-06: gm/ID 7.6, Vdsat 0.23 V).
xuh0   DH0  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xuh1   DH1  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xuh2   DH2  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xuh3   DH3  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xuh4   DH4  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xuh5   DH5  VB_HI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32

* Bit switches
* Sized for under 20 mV at the bit current, so the units keep the same Vds.
xsl0   SUM  BL0  DL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl1   SUM  BL1  DL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl2   SUM  BL2  DL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl3   SUM  BL3  DL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl4   SUM  BL4  DL4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl5   SUM  BL5  DL5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh0   SUM  BH0  DH0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsh1   SUM  BH1  DH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsh2   SUM  BH2  DH2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh3   SUM  BH3  DH3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh4   SUM  BH4  DH4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh5   SUM  BH5  DH5 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output cascode
* The booster holds SUM at V_REG. 100 um keeps Vdsat at 0.07 V at 504 uA
* (gmid nfet_01v8 tt L=0.15 id/W=5.04e-06), so the DAC holds 1% down to an
* output of about 0.40 V.
xcas   OUT  CG    SUM  VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* Output switches
xoi    OUT  OI    IBUS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xot    OUT  OT    TEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends yb_dac
