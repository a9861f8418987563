* ------------------------------------------------------------------------------
* yb_nonov.spice  break-before-make drivers for the switch enables
* ------------------------------------------------------------------------------
.subckt yb_nonov VDD VSS G0 G1 S0 S1 A0 A1 RDIV CSEL BEN OI
+ GD0 GD1 SD0 SD1 AD0 AD0_N AD1 AD1_N BD0 BD1 RDIV_N CSEL_N BEN_N VBN

* Ground-gate rail
* The ground gates swing to VGR, one lvt threshold under VDD with the body at
* VSS (about 1.2 V at ss_cold to 1.45 V at ff_hot), not to VDD. A ground device
* that sources current while its electrode is pulled below ground then holds
* VGR plus that depth from gate to drain, under 1.98 V. The decoupling capacitor
* takes the charge of a rising ground gate (2.5 pF), the wide follower restores
* it, and the 32 um pull-ups keep the rise fast with only VGR of gate drive. With
* 1.8 pF, a 20 um follower and 8 um pull-ups the ground gate took 264 ns to
* reach VDD/2 at ss_cold.
xfgr     VDD    VDD    VGR    VSS  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsgr     VGR    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgr     VGR    VSS    sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* On-delay cells
* Each enable rises only after an RC delay and falls at once through the NAND,
* so a switch turning off always leads the one turning on. Only short-channel
* gates see an input edge, and the delay is a kit resistor into a MIM cap,
* because long-channel stages here kicked their outputs 0.3 V past the rail.
* The resistors are res_high_po, because res_xhigh_po overflowed ngspice at
* the slow corner with low resistance.
* The input-gated nfet sits at the bottom of each NAND stack, so the middle
* node is never left floating below ground when the delayed input falls.
* (delay L=0.15 Wn=0.42 C=5f: 57 to 65 ps, small against the RC)
* Each second stage carries 12 fF, because the NAND's fast input kicked that
* small node past VDD through the gate of the NAND's lower nfet (1.97 V at
* ff_hot).

* G0 to GD0
xd1pg0   g0d1   G0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ng0   g0d1   G0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg0     g0d1   g0rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xcg0d    g0rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2pg0   g0d2   g0rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2ng0   g0d2   g0rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcg0d2   g0d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnapg0   g0nd   G0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpg0   g0nd   g0d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnang0   g0nx   G0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbng0   g0nd   g0d2   g0nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopg0    GD0    g0nd   VGR    VDD  sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xong0    GD0    g0pd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiong0   g0on   g0nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinng0   g0on   g0nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrpag0   g0pm   g0on   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpbg0   g0pd   AD0     g0pm   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnag0   g0pd   g0on   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrnbg0   g0pd   AD0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* G0 release in a handover
* G0 falling while AD0 is on happens only in a passive handover. The strong
* pull-down is then held off and XSLG0 discharges the 2.5 pF on GD0 in about
* 1 us, so the ground device lets the electrode go without a step.
* (gmid nfet_01v8 tt L=8 vgs=1.8: 15.7 uA/um, about 3 uA at W/L = 0.5/20)
xslg0    GD0    g0nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcg0     GD0    VSS      sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* G1 to GD1
xd1pg1   g1d1   G1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ng1   g1d1   G1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg1     g1d1   g1rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xcg1d    g1rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2pg1   g1d2   g1rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2ng1   g1d2   g1rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcg1d2   g1d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnapg1   g1nd   G1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpg1   g1nd   g1d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnang1   g1nx   G1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbng1   g1nd   g1d2   g1nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopg1    GD1    g1nd   VGR    VDD  sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xong1    GD1    g1pd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiong1   g1on   g1nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinng1   g1on   g1nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrpag1   g1pm   g1on   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpbg1   g1pd   AD1     g1pm   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnag1   g1pd   g1on   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrnbg1   g1pd   AD1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* G1 release in a handover
* G1 falling while AD1 is on happens only in a passive handover. The strong
* pull-down is then held off and XSLG1 discharges the 2.5 pF on GD1 in about
* 1 us, so the ground device lets the electrode go without a step.
* (gmid nfet_01v8 tt L=8 vgs=1.8: 15.7 uA/um, about 3 uA at W/L = 0.5/20)
xslg1    GD1    g1nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcg1     GD1    VSS      sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* S0 to SD0
xd1ps0   s0d1   S0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ns0   s0d1   S0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs0     s0d1   s0rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xcs0d    s0rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2ps0   s0d2   s0rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2ns0   s0d2   s0rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs0d2   s0d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnaps0   s0nd   S0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbps0   s0nd   s0d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnans0   s0nx   S0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbns0   s0nd   s0d2   s0nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xops0    SD0    s0nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xons0    SD0    s0nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S1 to SD1
xd1ps1   s1d1   S1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ns1   s1d1   S1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1     s1d1   s1rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xcs1d    s1rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2ps1   s1d2   s1rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2ns1   s1d2   s1rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs1d2   s1d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnaps1   s1nd   S1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbps1   s1nd   s1d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnans1   s1nx   S1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbns1   s1nd   s1d2   s1nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xops1    SD1    s1nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xons1    SD1    s1nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OI hold-off
* The DAC's output switch closes only after a select is on. IBUS floats outside
* the phases, and a DAC sinking from it before the select closed took it to
* 0 V, so the select then stepped it up to the blocking stack's bottom node
* within 0.2 ns, which kicked OI past 1.98 V through the switch's channel and
* pulled that node down faster than the stack above it followed. A 4 um nfet
* now holds OI near VSS against the logic's inverter (a 1 um hvt pfet) until
* SD0 or SD1 is past VDD/2 and a 61 kohm, 40 fF on-delay has passed (about
* 3 ns), and again as soon as both selects are off. The logic alone still
* drives OI's fall at a phase end. Through a NAND and a driver, or a
* transmission gate, that fall came 0.1 to 0.2 ns later, the DAC's summing node
* took more charge from IBUS after its bits had turned off, and the cascode
* gate came to rest in GAP at 0.18 or 0.32 V instead of 0.52 V, which slowed
* the next phase start and moved the charge balance of pulse_hi from 0.14 to
* 0.51 or 0.39% at tt.
xsnp0    oism   SD0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp1    oisn   SD1    oism   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn0    oisn   SD0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn1    oisn   SD1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsip     oisel  oisn   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xsin     oisel  oisn   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The select sense is the input of an on-delay cell like those above, and
* carries 25 fF against the kick of the NAND's lower nfet.
xcoisel  oisel  VSS    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xd1poi   oid1   oisel  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1noi   oid1   oisel  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xroi     oid1   oirc   VSS  sky130_fd_pr__res_high_po_0p35 l=67
xcoid    oirc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2poi   oid2   oirc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2noi   oid2   oirc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcoid2   oid2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnapoi   oind   oisel  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpoi   oind   oid2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnanoi   oinx   oisel  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbnoi   oind   oid2   oinx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um against the inverter's 1 um hvt pfet left OI at 0.03 V while both drove
* at ff_hot (stress_passive), for the 3 to 6 ns of a phase start.
xcloi    OI     oind   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A0 to AD0
* The anode enables rise through about 105 kohm, so the turn-on edge takes
* about 2 ns. A faster edge couples enough charge onto the electrode to move
* the load current by 2 to 3% for a nanosecond. The fall stays strong.
xd1pa0   a0d1   A0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1na0   a0d1   A0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xra0     a0d1   a0rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xca0d    a0rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2pa0   a0d2   a0rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2na0   a0d2   a0rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xca0d2   a0d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnapa0   a0nd   A0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpa0   a0nd   a0d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnana0   a0nx   A0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbna0   a0nd   a0d2   a0nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopa0    a0o    a0nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrad0    a0o    AD0    VSS  sky130_fd_pr__res_high_po_0p35 l=100
xona0    AD0    a0nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* A1 to AD1
xd1pa1   a1d1   A1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1na1   a1d1   A1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xra1     a1d1   a1rc   VSS  sky130_fd_pr__res_high_po_0p35 l=134
xca1d    a1rc   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xd2pa1   a1d2   a1rc   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xd2na1   a1d2   a1rc   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xca1d2   a1d2   VSS    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xnapa1   a1nd   A1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpa1   a1nd   a1d2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnana1   a1nx   A1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbna1   a1nd   a1d2   a1nx   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopa1    a1o    a1nd   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrad1    a1o    AD1    VSS  sky130_fd_pr__res_high_po_0p35 l=100
xona1    AD1    a1nd   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bleed enables
* A bleed switch turns on with its own anode. In a passive handover that is
* while the ground device still sources the load current, with BOT below VSS
* (-0.08 V at 504 uA at ff_hot), and a switch gate at VDD then held 1.99 V to
* its drain (stress_passive at ff_hot). BD swings to VGR, as the ground gates
* do, and still leaves about 0.6 V of overdrive to the 1 uA bleed at ss_cold.
xbdp0    BD0    AD0_N  VGR    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdn0    BD0    AD0_N  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbdp1    BD1    AD1_N  VGR    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdn1    BD1    AD1_N  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Complements
xipad0_n AD0_N  AD0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinad0_n AD0_N  AD0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipad1_n AD1_N  AD1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinad1_n AD1_N  AD1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiprdiv_n RDIV_N RDIV   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinrdiv_n RDIV_N RDIV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipcsel_n CSEL_N CSEL   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xincsel_n CSEL_N CSEL   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipben_n BEN_N  BEN    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinben_n BEN_N  BEN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends yb_nonov
