* ------------------------------------------------------------------------------
* yb_hva.spice  high-voltage adapter, four stacked DNW nfets
* ------------------------------------------------------------------------------
.subckt yb_hva E IBUS VDD VSS RG GND_EN SEL_EN BLD_EN VBN

* V_ON source
* The lvt diode follows VDD with 0.45 V of Vgs at 2 uA in ss_cold (gmid
* nfet_01v8_lvt ss_cold L=0.5 id/W=4e-08), so V_ON stays above 1.25 V. The
* sink lets V_ON absorb the charge the divider pushes in as the electrode rises.
xdon   VDD VDD VON VON   sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xdonx  VSS VDD           sky130_fd_pr__model__parasitic__diode_ps2dn area=150 perim=120
xbon   VON VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcon1  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon2  VSS VON VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Gate divider
* Equal units give alpha = 0.75 at the top gate, the upper end of the 0.72 to
* 0.75 window, which parasitics to ground only lower.
xca    E  G4  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc43   G4 G3  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc32   G3 G2  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc21   G2 VON sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Stack, each device in its own deep n-well
* The kit's pw2dn and ps2dn cards stall ngspice transients (timestep too small)
* as soon as a junction nears forward bias, which a grounded electrode carrying
* the balancing current does. The deep-n-well junctions of the stack are
* therefore not modelled.
* M1 at 160 um holds Vgs at 0.75 V at 504 uA in ss_cold (gmid nfet_01v8
* ss_cold L=0.15 id/W=3.15e-06), so IBUS can still reach 0.5 V.
xm4    E  G4  N3  N3     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm3    N3 G3  N2  N2     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm2    N2 G2  N1  N1     sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm1    N1 VON BOT BOT    sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6

* Divider reset
* 5 V devices, because an open switch sees up to V_ON + alpha V_E.
xr4    G4 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3    G3 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2    G2 RG VON VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ground, select and bleed
* The ground device saturates near 3 mA, which holds BOT near V_ON - Vgs while a
* high electrode is pulled down. It is no smaller because a passive phase draws
* up to 504 uA out of ground through it, and at 2.2 um the electrode sat at -0.23 V.
xgnd   BOT GND_EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsel   BOT SEL_EN IBUS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6
xbsw   BOT BLD_EN BLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbld   BLD VBN VSS VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends yb_hva
