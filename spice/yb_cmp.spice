* ------------------------------------------------------------------------------
* yb_cmp.spice  PMOS StrongARM with input mux and SR latch
* ------------------------------------------------------------------------------
.subckt yb_cmp VDD VSS CLK CEN CSEL CSEL_N IBUS VDO TEST VTRIM DROP BEN_N

* Input mux and isolation
* The long switches and 0.54 pF form an RC of 60 ns at V_DO (tt), so kickback
* charge returns to IBUS spread out rather than as a spike in the load current.
* The IBUS switch is lvt so that it stays above threshold where IBUS sits in a
* phase at code 1, its highest, 0.82 V (ss_cold) to 1.25 V (ff_hot): INP then
* reaches IBUS within the settling time, and the charge it takes, drawn through
* the load, ends early (RC 0.3 us at 1.03 V, tt). The V_DO switch is its copy, so the two inputs see
* the same switch. The capacitors are MIM, because a MOS capacitor loses its
* capacitance near 0 V, where IBUS sits at a phase start, and the kickback then
* took INP 80 mV below ground.
xmip   IBUS CSEL_N INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtp   TEST CSEL   INP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin   VDO  CSEL_N INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn   VTRIM CSEL  INN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcip   INP VSS             sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xcin   INN VSS             sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* IBUS clamp
* IBUS has no DC path while the DAC is unbiased, and the leakage of a select
* switch whose adapter is pulled below ground drew it to -0.24 V at ff_hot. It
* is held at VSS in those states. Clamped in ARM and GAP as well, it stepped up
* to the blocking stack's bottom node at the phase start and kicked OI 0.27 V
* over VDD through the DAC's output switch.
xibc   IBUS BEN_N VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clock gate
xgp1   CKB CLK VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2   CKB CEN VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1   CKB CLK GX  VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2   GX  CEN VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckb   CKB VSS             sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* StrongARM
* 8/0.5 input pair for an offset sigma near 2.5 mV, at gm/ID 9.5 with 20 uA a
* side (gmid pfet_01v8 tt L=0.5 id/W=2.5e-06). Outputs reset low while CKB is
* high, and the side with the lower input rises.
xtl    TS  CKB VDD VDD     sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xip    PP  INP TS  VDD     sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin    PN  INN TS  VDD     sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpp   OP  ON  PP  VDD     sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn   ON  OP  PN  VDD     sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnp   OP  ON  VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn   ON  OP  VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop   OP  CKD VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xron   ON  CKD VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpp   PP  CKD VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpn   PN  CKD VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset charge
* The reset devices dump their channel charge into PP, PN, OP and ON as they
* turn off. 25 fF on each node keeps that step near 50 mV at ff_hot, where it
* took PP 0.15 V below ground, and the latch still decides in about 1.3 ns.
xcpp   PP  VSS             sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcpn   PN  VSS             sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcop   OP  VSS             sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcon   ON  VSS             sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* Reset release
* The reset devices take CKB through two inverters, so PP and PN stay held
* while the tail turns on, and the long pull-down of the second inverter with
* 32 fF lets them go over about a nanosecond. Released together with a fast
* edge, their channel charge took PP and PN 0.23 V below ground. The loads on
* CKB, CKI and CKD keep the Miller kick of each clock edge inside the rails at
* ff_hot, where VDD leaves 90 mV to the 1.98 V limit.
xkp1   CKI CKB VDD VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xkn1   CKI CKB VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcki   CKI VSS             sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xkp2   CKD CKI VDD VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xkn2   CKD CKI VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckd   CKD VSS             sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Output latch
* Cross-coupled inverters, set through QB by OP (INP below INN) and reset
* through DROP by ON. No device is stacked, so no inner node is left floating
* for a switching gate to kick past a rail, as the NOR latch's were. The slow
* set and reset devices and 12 fF on each side keep a fast edge on one side from
* kicking the other past a rail through the inverter's gate capacitance.
xqp    DROP QB  VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn    DROP QB  VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbp   QB  DROP VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn   QB  DROP VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset   QB  OP   VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst   DROP ON  VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcq    QB   VSS         sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcd    DROP VSS         sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
.ends yb_cmp
