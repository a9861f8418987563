* ------------------------------------------------------------------------------
* yb_channel.spice  stimulator channel top cell
* ------------------------------------------------------------------------------
.subckt yb_channel VDD VSS VSTIM E0 E1 IREF CLK RST_N STATE3 STATE2 STATE1 STATE0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE
+ TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0
+ TEST VTRIM DROPOUT READY TRIM_DONE TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0

* Clock buffer
* The comparator and the logic take CLK from a kit clock buffer, so the pin's
* own edge only has to reach one gate.
xclkb  CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_4

* Logic
* yb_logic runs the control and, in TRIM_LO and TRIM_HI, the trim search. Its
* TL and TH set the bias: the search register of the range in its trim state,
* the TRIM pins otherwise. The comparator is clocked only as the logic gates it.
xlogic VDD VSS CLKB RST_N STATE3 STATE2 STATE1 STATE0 RANGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DROP
+ TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0
+ G0 G1 S0 S1 A0 A1 F0 F1 RDIV ENL ENH BEN OI OT BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2 BH1 BH0
+ CEN CSEL DROPOUT READY TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 TRIM_DONE
+ TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 yb_logic

* yb_nonov also holds the logic's OI low until a select is on.
xnonov VDD VSS G0 G1 S0 S1 A0 A1 RDIV CSEL BEN OI
+ GD0 GD1 SD0 SD1 AD0 AD0_N AD1 AD1_N BD0 BD1 RDIV_N CSEL_N BEN_N VBN yb_nonov

* Bias and DAC
xbias  VDD VSS IREF VPT VPB VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 VBN yb_bias
xdac   IBUS TEST VSS VB_LO VB_HI CG SUM OI OT
+ BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2 BH1 BH0 yb_dac
xboost VDD VSS VPB VREG SUM CG BEN BEN_N yb_booster
xcmp   VDD VSS CLKB CEN CSEL CSEL_N IBUS VDO TEST VTRIM DROP BEN_N yb_cmp

* High-voltage side
xclamp VSTIM VSTIM_LO VDD VSS VBN RDIV_N RG yb_clamp
* The bleed of a stack runs while its own anode is on, the only time its
* electrode rises while the stack blocks. Its enable swings to the ground-gate
* rail.
xhva0  E0 IBUS VDD VSS VSTIM RG GD0 SD0 BD0 VBN yb_hva
xhva1  E1 IBUS VDD VSS VSTIM RG GD1 SD1 BD1 VBN yb_hva
xano0  E0 VSTIM VSTIM_LO VSS AD0 AD0_N F0 VBN yb_anode
xano1  E1 VSTIM VSTIM_LO VSS AD1 AD1_N F1 VBN yb_anode

* Estimated wiring
* Ideal capacitors stand for routing until the blocks are drawn.
cwibus IBUS     VSS 200f
cwe0   E0       VSS 100f
cwe1   E1       VSS 100f
cwlo   VSTIM_LO VSS 150f
cwrg   RG       VSS 80f
cwiref IREF     VSS 100f
cwvbn  VBN      VSS 150f
cwtest TEST     VSS 50f

* Logic outputs
* Each enable runs from the logic to its analog block. The estimate also keeps
* the Miller kick of a kit inverter's output under a fast flop edge inside the
* rails (inv_1 at ff, 70 C and 1.89 V overshot VDD by 0.12 V into 2 fF and by
* 0.03 V into 20 fF).
cwg0   G0       VSS 20f
cwg1   G1       VSS 20f
cws0   S0       VSS 20f
cws1   S1       VSS 20f
cwa0   A0       VSS 20f
cwa1   A1       VSS 20f
cwf0   F0       VSS 20f
cwf1   F1       VSS 20f
cwrdiv RDIV     VSS 20f
cwenl  ENL      VSS 20f
cwenh  ENH      VSS 20f
cwben  BEN      VSS 20f
cwoi   OI       VSS 20f
cwot   OT       VSS 20f
cwcen  CEN      VSS 20f
cwcsel CSEL     VSS 20f
cwbl5  BL5      VSS 20f
cwbl4  BL4      VSS 20f
cwbl3  BL3      VSS 20f
cwbl2  BL2      VSS 20f
cwbl1  BL1      VSS 20f
cwbl0  BL0      VSS 20f
cwbh5  BH5      VSS 20f
cwbh4  BH4      VSS 20f
cwbh3  BH3      VSS 20f
cwbh2  BH2      VSS 20f
cwbh1  BH1      VSS 20f
cwbh0  BH0      VSS 20f
cwtl4  TL4      VSS 20f
cwtl3  TL3      VSS 20f
cwtl2  TL2      VSS 20f
cwtl1  TL1      VSS 20f
cwtl0  TL0      VSS 20f
cwth4  TH4      VSS 20f
cwth3  TH3      VSS 20f
cwth2  TH2      VSS 20f
cwth1  TH1      VSS 20f
cwth0  TH0      VSS 20f

* Driver outputs
* The enables that yb_nonov drives into the adapters, the anodes, the clamp,
* the comparator and the booster carry the same estimate.
cwsd0  SD0      VSS 20f
cwsd1  SD1      VSS 20f
cwad0  AD0      VSS 20f
cwad0n AD0_N    VSS 20f
cwad1  AD1      VSS 20f
cwad1n AD1_N    VSS 20f
cwbd0  BD0      VSS 20f
cwbd1  BD1      VSS 20f
cwgd0  GD0      VSS 20f
cwgd1  GD1      VSS 20f
cwrdvn RDIV_N   VSS 20f
cwcsln CSEL_N   VSS 20f
cwbenn BEN_N    VSS 20f
.ends yb_channel
