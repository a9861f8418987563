* ------------------------------------------------------------------------------
* yb_clamp.spice  VSTIM_LO rail and divider reset gate
* ------------------------------------------------------------------------------
.subckt yb_clamp VSTIM VSTIM_LO VDD VSS VBN RDIV_N RG

* Diode stack
* Three 5 V pfet diodes, each in its own n-well, drop 3.36 V at 4 uA (tt).
xd1    P1 P1 VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2    P2 P2 P1 P1        sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3    VSTIM_LO VSTIM_LO P2 P2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec   VSTIM VSTIM_LO     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Cascoded sink
* VSTIM_LO reaches 3.7 V, so a 5 V cascode gated by VDD shields the 1.8 V mirror.
xcas   CS VDD VSTIM_LO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnk   CS VBN VSS VSS     sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Leak
* Three diodes, not one, so the leak stays near 0.2 uA at VSTIM 7 V. It only
* defines VSTIM_LO when neither the sink nor XLQ conducts (VDD up, no IREF).
xlk3   VSTIM_LO VSTIM_LO K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlk2   K2 K2 K1 VSS         sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlk1   K1 K1 VSS VSS        sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset gate
* The high level sits two diodes under VSTIM, which keeps the reset switches
* under 5.5 V of Vgs at VSTIM 7 V and still on at 5 V.
xmr    R1 P1 VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdr1   R2 R2 R1 R1        sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2   RG RG R2 R2        sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd   RG RDIV_N VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold-down without VDD
* B sits two nfet thresholds above VSS, and QV, an inverter of VDD supplied from
* B, is high only while VDD is absent. XRQ then holds RG low, because RDIV_N is
* 0 and V_ON is not up. XLQ holds VSTIM_LO about 3.5 V under VSTIM, which keeps
* the level-shifter cascodes biased and stops the decoupling capacitor from
* lifting VSTIM_LO past 5.5 V of gate voltage in a fast ramp. With their sources
* on VDD instead, XRQ fed 14 uA from VDD into RG whenever RDIV_N held it low.
xbp1   B1 B1 VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2   B2 B2 B1 B1        sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3   B B B2 B2          sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2   B B BN VSS         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1   BN BN VSS VSS      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqvp   QV VDD B B         sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqvn   QV VDD VSS VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrq    RG QV VSS VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlq    VSTIM_LO QV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends yb_clamp
