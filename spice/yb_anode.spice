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
* electrode rises at 1.1 to 2.0 V/us in a handover and much faster with FAST.
* The slow rate keeps the cathode's node current under 1.5% of 248 uA.
* XPRE charges ZG from ON_N while the anode is off, so ZG already sits near
* its operating level when XSW closes and YG's charge does not kick AG and the
* electrode (gmid nfet_01v8 tt L=0.5 vgs=0.8: 8.7 uA/um, above the 0.75 uA
* of XSLOW).
xpu    AG LB VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcag   YG VSTIM_LO AG VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw    YG ON ZG VSS       sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre   ON_N ON_N ZG VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslow  ZG VBN VSS VSS     sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfsw   ZG FAST ZF VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast  ZF VBN VSS VSS     sky130_fd_pr__nfet_01v8 w=2 l=16 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm    E AG               sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Hold-off without VDD
* B sits two nfet thresholds above VSS, and Q is the NOR of ON and ON_N supplied
* from B. With VDD absent both inputs are low, Q rises to B, XQ pulls H two
* pfet diodes under VSTIM and XHO holds AG at VSTIM against the Miller
* capacitor, while XQL sets the latch to anode-off. With VDD up one input is
* always high, so Q is 0 and XHU returns H to VSTIM. XCH holds H low while
* VSTIM ramps, before B is up. (gmid nfet_g5v0d10v5 tt L=4 vgs=1.5: 5.9 uA/um)
xbp1   B1 B1 VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2   B2 B2 B1 B1        sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3   B B B2 B2          sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2   B B BN VSS         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1   BN BN VSS VSS      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp1   QM ON B B          sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp2   Q ON_N QM QM       sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn1   Q ON VSS VSS       sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2   Q ON_N VSS VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq     H Q VSS VSS        sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd1   HD HD VSTIM VSTIM  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd2   H H HD HD          sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhu    H VSTIM_LO VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch    H VSS              sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xho    AG H VSTIM VSTIM   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xql    YB Q VSS VSS       sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Electrode pull-down without VDD
* Q also pulls the electrode to VSS, so with VDD absent the electrode comes to
* rest at 0 V with the stack gates and no device of the stack is left to hold
* the difference. About 15 uA (gmid nfet_g5v0d10v5 tt L=4 vgs=1.5: 5.9 uA/um)
* empties a charged 2.5 nF load in a few hundred microseconds.
xpd    E Q VSS VSS        sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Anode switch
* 80 um keeps the drop under 0.15 V at 504 uA with only VSTIM - VSTIM_LO - |Vtp|
* of gate drive in ss_cold (gmid pfet_g5v0d10v5 ss_cold L=0.5 vgs=2.3: 58 uA/um
* in saturation).
xpa    E AG VSTIM VSTIM   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends yb_anode
