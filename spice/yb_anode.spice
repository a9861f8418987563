* ------------------------------------------------------------------------------
* yb_anode.spice  anode switch with clamped level shifter
* ------------------------------------------------------------------------------
.subckt yb_anode E VSTIM VSTIM_LO VSS ON ON_N FAST VBN

* Level shifter
* The pfet cascodes stop each latch node near VSTIM_LO + |Vtp|, so no gate
* ever sees more than about 3 V.
xpla   LA LB VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplb   LB LA VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcla   YA VSTIM_LO LA VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclb   YB VSTIM_LO LB VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnla   YA ON VSS VSS      sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlb   YB ON_N VSS VSS    sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate drive
* Turn-off is strong. Turn-on is a current into the Miller capacitor, so the
* electrode rises at about 1.2 V/us in a handover and 17 V/us with FAST. The
* slow rate keeps the cathode's 2.6 pF node current under 1.5% of 248 uA.
xpu    AG LB VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcag   YG VSTIM_LO AG VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw    YG ON ZG VSS       sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow  ZG VBN VSS VSS     sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsw   ZG FAST ZF VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast  ZF VBN VSS VSS     sky130_fd_pr__nfet_01v8 w=2 l=16 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm    E AG               sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Hold-off without VDD
* With VDD absent both latch inputs are low, so this weak pull-up decides the
* state and keeps the anode off until the logic takes over.
xwk1   AG VSTIM_LO W1 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk2   W1 VSTIM_LO W2 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk3   W2 VSTIM_LO W3 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk4   W3 VSTIM_LO W4 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk5   W4 VSTIM_LO W5 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk6   W5 VSTIM_LO VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Anode switch
* 80 um keeps the drop under 0.15 V at 504 uA with only VSTIM - VSTIM_LO - |Vtp|
* of gate drive in ss_cold (gmid pfet_g5v0d10v5 ss_cold L=0.5 vgs=2.3: 58 uA/um
* in saturation).
xpa    E AG VSTIM VSTIM   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends yb_anode
