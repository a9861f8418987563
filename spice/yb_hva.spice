* ------------------------------------------------------------------------------
* yb_hva.spice  high-voltage adapter, four stacked DNW nfets
* ------------------------------------------------------------------------------
.subckt yb_hva E IBUS VDD VSS VSTIM RG GND_EN SEL_EN BLD_EN VBN

* V_ON source
* The sink carries 7 uA, more than the divider and M1 push into V_ON while an
* electrode rises 7.5 V in 0.7 us, so V_ON moves by under 0.1 V. The lvt diode
* then holds 0.445 V of Vgs in ss_cold (gmid nfet_01v8_lvt ss_cold L=0.5
* id/W=3.5e-08) and 0.33 V in ff_hot, which keeps V_ON within 1.25 to 1.6 V.
* Its deep n-well is tied to VDD.
xdon   VDD VDD VON VON   sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
xbon1  VON VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon2  VON VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon3  VON VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon4  VON VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcon1  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon2  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon3  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon4  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Gate divider
* Units of 0.125 pF, 10:14:15:16 from the electrode down. The extra unit on the
* electrode side makes up for the gate parasitics of the drawn array, and the
* lower units are larger so the three gate steps come out equal. The 44 dummy
* units around the drawn array have both plates on VSS and are left out here,
* because LVS drops a device whose terminals are shorted.
xca_1   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_2   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_3   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_4   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_5   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_6   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_7   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_8   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_9   G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca_10  G4  E   sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_1  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_2  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_3  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_4  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_5  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_6  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_7  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_8  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_9  G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_10 G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_11 G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_12 G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_13 G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc43_14 G3  G4  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_1  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_2  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_3  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_4  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_5  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_6  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_7  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_8  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_9  G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_10 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_11 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_12 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_13 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_14 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc32_15 G2  G3  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_1  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_2  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_3  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_4  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_5  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_6  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_7  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_8  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_9  G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_10 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_11 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_12 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_13 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_14 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_15 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc21_16 G2  VON sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* Stack
* Each device sits in its own deep n-well, tied to VSTIM through its n-well
* ring. The kit's pw2dn and ps2dn cards are left out: Magic does not extract
* them, and the pw2dn card stops ngspice on a floating stack node.
* M1 at 240 um holds Vgs at 0.73 V at 504 uA in ss_cold (gmid nfet_01v8
* ss_cold L=0.15 id/W=2.1e-06), so the IBUS ceiling stays above 0.546 V.
xm4    E  G4  N3  N3     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm3    N3 G3  N2  N2     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm2    N2 G2  N1  N1     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm1    N1 VON BOT BOT    sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6

* Divider reset
* 5 V devices, because an open switch sees up to V_ON + alpha V_E.
xr4    G4 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3    G3 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2    G2 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ground, select and bleed
* The ground device is driven from a rail of 1.11 V (ss_cold) to 1.36 V
* (ff_hot). At 18 um it still discharges a load at about 0.9 mA at ss_cold, so
* the restore dwell leaves the electrode near ground after an aborted phase,
* and BOT stays near V_ON - Vgs while a high electrode is pulled down. It must
* also pass the 504 uA of a passive phase, which the block testbench does not
* run. It is drawn as two 9 um fingers on one drain.
xgnd   BOT GND_EN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=2.61 as=5.22 pd=18.58 ps=37.16
xsel   BOT SEL_EN IBUS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6
xbsw   BOT BLD_EN BLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbld   BLD VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends yb_hva
