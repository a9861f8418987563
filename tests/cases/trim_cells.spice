* ------------------------------------------------------------------------------
* trim_cells.spice  behavioural DAC path for the trim command tests
* ------------------------------------------------------------------------------
* The DAC sinks gain x LSB x code x (84 + trim)/100, so the full scale at trim
* code 16 is gain times the ideal. FS holds that current in uA. gain_lo and
* gain_hi come from the header.

.subckt yb_bias VDD VSS IREF VPT VPB VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 VBN
blo  VB_LO VSS v = (v(ENL) > 0.9) * (84 + 16*(v(TL4) > 0.9) + 8*(v(TL3) > 0.9)
+ + 4*(v(TL2) > 0.9) + 2*(v(TL1) > 0.9) + (v(TL0) > 0.9)) / 100
bhi  VB_HI VSS v = (v(ENH) > 0.9) * (84 + 16*(v(TH4) > 0.9) + 8*(v(TH3) > 0.9)
+ + 4*(v(TH2) > 0.9) + 2*(v(TH1) > 0.9) + (v(TH0) > 0.9)) / 100
rref IREF VSS 100k
rpt  VPT  VSS 1meg
rpb  VPB  VSS 1meg
rreg VREG VSS 1meg
rdo  VDO  VSS 1meg
.ends yb_bias

.subckt yb_dac IBUS TEST VSS VB_LO VB_HI CG SUM OI OT
+ BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2 BH1 BH0
bclo  CLO VSS v = 32*(v(BL5) > 0.9) + 16*(v(BL4) > 0.9) + 8*(v(BL3) > 0.9)
+ + 4*(v(BL2) > 0.9) + 2*(v(BL1) > 0.9) + (v(BL0) > 0.9)
bchi  CHI VSS v = 32*(v(BH5) > 0.9) + 16*(v(BH4) > 0.9) + 8*(v(BH3) > 0.9)
+ + 4*(v(BH2) > 0.9) + 2*(v(BH1) > 0.9) + (v(BH0) > 0.9)
bfs   FS  VSS v = {gain_lo} * v(CLO) * v(VB_LO) + 8 * {gain_hi} * v(CHI) * v(VB_HI)
btest TEST VSS i = 1e-6 * (v(OT) > 0.9) * v(FS)
bibus IBUS VSS i = 1e-6 * (v(OI) > 0.9) * v(FS)
rcg   CG  VSS 1meg
rsum  SUM VSS 1meg
.ends yb_dac

.subckt yb_booster VDD VSS VPB VREG SUM CG BEN BEN_N
rben  BEN   VSS 1meg
rbenn BEN_N VSS 1meg
.ends yb_booster

.subckt yb_cmp VDD VSS CLK CEN CSEL CSEL_N IBUS VDO TEST VTRIM DROP BEN_N
bdrop DROP VSS v = v(VDD) * (v(CEN) > 0.9) * (v(CSEL) > 0.9) * (v(TEST) < v(VTRIM))
rclk  CLK   VSS 1meg
.ends yb_cmp
