* ------------------------------------------------------------------------------
* booster_cells.spice  behavioural booster loop for the booster bench tests
* ------------------------------------------------------------------------------
* The booster is a transconductance gm into 100 kOhm and 159.15 pF (10 kHz).
* SUM follows the cascode gate CG with gain g0 + g1 x code/63 + g2 x high,
* behind 1 kOhm and 79.577 pF (2 MHz). gm, g0, g1 and g2 come from the header.

.subckt yb_bias VDD VSS IREF VPT VPB VB_LO VB_HI VREG VDO ENL ENH
+ TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 VBN
blo  VB_LO VSS v = v(ENL) > 0.9
bhi  VB_HI VSS v = v(ENH) > 0.9
breg VREG  VSS v = 0.3
rref IREF VSS 100k
rpt  VPT  VSS 1meg
rpb  VPB  VSS 1meg
rdo  VDO  VSS 1meg
.ends yb_bias

.subckt yb_dac IBUS TEST VSS VB_LO VB_HI CG SUM OI OT
+ BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2 BH1 BH0
bcode CODE VSS v = 32*(v(BL5) > 0.9) + 16*(v(BL4) > 0.9) + 8*(v(BL3) > 0.9)
+ + 4*(v(BL2) > 0.9) + 2*(v(BL1) > 0.9) + (v(BL0) > 0.9)
+ + 32*(v(BH5) > 0.9) + 16*(v(BH4) > 0.9) + 8*(v(BH3) > 0.9)
+ + 4*(v(BH2) > 0.9) + 2*(v(BH1) > 0.9) + (v(BH0) > 0.9)
bfollow FOLLOW VSS v = (v(CG) - 0.5) * ({g0} + {g1} * v(CODE) / 63 + {g2} * v(VB_HI))
rsum  FOLLOW SUM 1k
csum  SUM VSS 79.577p
ribus IBUS VSS 1meg
rtest TEST VSS 1meg
.ends yb_dac

.subckt yb_booster VDD VSS VPB VREG SUM CG BEN BEN_N
gota  CG VSS SUM VREG {gm}
rout  CG VSS 100k
cout  CG VSS 159.15p
rben  BEN   VSS 1meg
rbenn BEN_N VSS 1meg
.ends yb_booster
