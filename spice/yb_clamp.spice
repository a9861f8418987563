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

* Leak without VDD
* Holds VSTIM_LO a few volts under VSTIM while the sink is off, so the anode
* hold-off pull-ups still conduct.
xlk    VSTIM_LO VSTIM_LO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset gate
* The high level sits two diodes under VSTIM, which keeps the reset switches
* under 5.5 V of Vgs at VSTIM 7 V and still on at 5 V.
xmr    R1 P1 VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdr1   R2 R2 R1 R1        sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2   RG RG R2 R2        sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd   RG RDIV_N VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends yb_clamp
