* ------------------------------------------------------------------------------
* yb_logic.spice  channel logic co-simulated behind kit cells
* ------------------------------------------------------------------------------
.subckt yb_logic VDD VSS CLK RST_N STATE3 STATE2 STATE1 STATE0 RANGE CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 DROP TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1
+ TRIM_HI0 G0 G1 S0 S1 A0 A1 F0 F1 RDIV ENL ENH BEN OI OT BL5 BL4 BL3 BL2 BL1 BL0 BH5 BH4 BH3 BH2
+ BH1 BH0 CEN CSEL DROPOUT READY TL4 TL3 TL2 TL1 TL0 TH4 TH3 TH2 TH1 TH0 TRIM_DONE TRIM_Q4 TRIM_Q3
+ TRIM_Q2 TRIM_Q1 TRIM_Q0

* Input pins
* Each input carries the Liberty capacitance of the cell that the flow places
* at its port (dlygate4sd3_1 on RST_N, clkdlybuf4s15_1 on the rest). CLK
* enters through a kit buffer instead. With the bare pin on the bridge the
* first 16 us of pulse_hi rejected three times as many steps and cost 40%
* more CPU.
xib_clk        CLK        VSS VSS VDD VDD b_clk sky130_fd_sc_hd__buf_1
cin_rst_n      RST_N      VSS 1.6f
cin_state3     STATE3     VSS 2.2f
cin_state2     STATE2     VSS 2.2f
cin_state1     STATE1     VSS 2.2f
cin_state0     STATE0     VSS 2.2f
cin_range      RANGE      VSS 2.2f
cin_code5      CODE5      VSS 2.2f
cin_code4      CODE4      VSS 2.2f
cin_code3      CODE3      VSS 2.2f
cin_code2      CODE2      VSS 2.2f
cin_code1      CODE1      VSS 2.2f
cin_code0      CODE0      VSS 2.2f
cin_drop       DROP       VSS 2.2f
cin_trim_lo4   TRIM_LO4   VSS 2.2f
cin_trim_lo3   TRIM_LO3   VSS 2.2f
cin_trim_lo2   TRIM_LO2   VSS 2.2f
cin_trim_lo1   TRIM_LO1   VSS 2.2f
cin_trim_lo0   TRIM_LO0   VSS 2.2f
cin_trim_hi4   TRIM_HI4   VSS 2.2f
cin_trim_hi3   TRIM_HI3   VSS 2.2f
cin_trim_hi2   TRIM_HI2   VSS 2.2f
cin_trim_hi1   TRIM_HI1   VSS 2.2f
cin_trim_hi0   TRIM_HI0   VSS 2.2f

* RTL
* yb_logic_adc, yb_logic_dac, yb_logic_dacn and yb_logic_rtl are defined by
* the testbench, which knows the supply and the path of the compiled logic.
aib [b_clk RST_N STATE3 STATE2 STATE1 STATE0 RANGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DROP
+ TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0]
+ [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_range d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_drop d_trim_lo4 d_trim_lo3 d_trim_lo2 d_trim_lo1 d_trim_lo0 d_trim_hi4
+ d_trim_hi3 d_trim_hi2 d_trim_hi1 d_trim_hi0] yb_logic_adc
artl [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_range d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_drop d_trim_lo4 d_trim_lo3 d_trim_lo2 d_trim_lo1 d_trim_lo0 d_trim_hi4
+ d_trim_hi3 d_trim_hi2 d_trim_hi1 d_trim_hi0]
+ [q_g0 q_g1 q_s0 q_s1 q_a0 q_a1 q_f0 q_f1 q_rdiv q_enl q_enh q_ben q_oi q_ot q_bl5 q_bl4 q_bl3
+ q_bl2 q_bl1 q_bl0 q_bh5 q_bh4 q_bh3 q_bh2 q_bh1 q_bh0 q_cen q_csel q_dropout q_ready q_tl4 q_tl3
+ q_tl2 q_tl1 q_tl0 q_th4 q_th3 q_th2 q_th1 q_th0 q_trim_done q_trim_q4 q_trim_q3 q_trim_q2
+ q_trim_q1 q_trim_q0] yb_logic_rtl
aobg [q_g0 q_g1] [o_g0 o_g1] yb_logic_dac
aob [q_s0 q_s1 q_a0 q_a1 q_f0 q_f1 q_rdiv q_enl q_enh q_ben q_oi q_ot q_bl5 q_bl4 q_bl3 q_bl2 q_bl1
+ q_bl0 q_bh5 q_bh4 q_bh3 q_bh2 q_bh1 q_bh0 q_cen q_csel q_dropout q_ready q_tl4 q_tl3 q_tl2 q_tl1
+ q_tl0 q_th4 q_th3 q_th2 q_th1 q_th0 q_trim_done q_trim_q4 q_trim_q3 q_trim_q2 q_trim_q1
+ q_trim_q0]
+ [o_s0 o_s1 o_a0 o_a1 o_f0 o_f1 o_rdiv o_enl o_enh o_ben o_oi o_ot o_bl5 o_bl4 o_bl3 o_bl2 o_bl1
+ o_bl0 o_bh5 o_bh4 o_bh3 o_bh2 o_bh1 o_bh0 o_cen o_csel o_dropout o_ready o_tl4 o_tl3 o_tl2 o_tl1
+ o_tl0 o_th4 o_th3 o_th2 o_th1 o_th0 o_trim_done o_trim_q4 o_trim_q3 o_trim_q2 o_trim_q1
+ o_trim_q0] yb_logic_dacn

* Output drivers
* Every output leaves through a kit inverter. yb_logic_dacn inverts the levels
* ahead of it, so an output reads 0 at the operating point, where d_cosim
* drives 0. G0 and G1 are high at reset and arrive inverted from the RTL
* through the plain bridge.
xob_g0         o_g0           VSS VSS VDD VDD G0         sky130_fd_sc_hd__inv_1
xob_g1         o_g1           VSS VSS VDD VDD G1         sky130_fd_sc_hd__inv_1
xob_s0         o_s0           VSS VSS VDD VDD S0         sky130_fd_sc_hd__inv_1
xob_s1         o_s1           VSS VSS VDD VDD S1         sky130_fd_sc_hd__inv_1
xob_a0         o_a0           VSS VSS VDD VDD A0         sky130_fd_sc_hd__inv_1
xob_a1         o_a1           VSS VSS VDD VDD A1         sky130_fd_sc_hd__inv_1
xob_f0         o_f0           VSS VSS VDD VDD F0         sky130_fd_sc_hd__inv_1
xob_f1         o_f1           VSS VSS VDD VDD F1         sky130_fd_sc_hd__inv_1
xob_rdiv       o_rdiv         VSS VSS VDD VDD RDIV       sky130_fd_sc_hd__inv_1
xob_enl        o_enl          VSS VSS VDD VDD ENL        sky130_fd_sc_hd__inv_1
xob_enh        o_enh          VSS VSS VDD VDD ENH        sky130_fd_sc_hd__inv_1
xob_ben        o_ben          VSS VSS VDD VDD BEN        sky130_fd_sc_hd__inv_1
xob_oi         o_oi           VSS VSS VDD VDD OI         sky130_fd_sc_hd__inv_1
xob_ot         o_ot           VSS VSS VDD VDD OT         sky130_fd_sc_hd__inv_1
xob_bl5        o_bl5          VSS VSS VDD VDD BL5        sky130_fd_sc_hd__inv_1
xob_bl4        o_bl4          VSS VSS VDD VDD BL4        sky130_fd_sc_hd__inv_1
xob_bl3        o_bl3          VSS VSS VDD VDD BL3        sky130_fd_sc_hd__inv_1
xob_bl2        o_bl2          VSS VSS VDD VDD BL2        sky130_fd_sc_hd__inv_1
xob_bl1        o_bl1          VSS VSS VDD VDD BL1        sky130_fd_sc_hd__inv_1
xob_bl0        o_bl0          VSS VSS VDD VDD BL0        sky130_fd_sc_hd__inv_1
xob_bh5        o_bh5          VSS VSS VDD VDD BH5        sky130_fd_sc_hd__inv_1
xob_bh4        o_bh4          VSS VSS VDD VDD BH4        sky130_fd_sc_hd__inv_1
xob_bh3        o_bh3          VSS VSS VDD VDD BH3        sky130_fd_sc_hd__inv_1
xob_bh2        o_bh2          VSS VSS VDD VDD BH2        sky130_fd_sc_hd__inv_1
xob_bh1        o_bh1          VSS VSS VDD VDD BH1        sky130_fd_sc_hd__inv_1
xob_bh0        o_bh0          VSS VSS VDD VDD BH0        sky130_fd_sc_hd__inv_1
xob_cen        o_cen          VSS VSS VDD VDD CEN        sky130_fd_sc_hd__inv_1
xob_csel       o_csel         VSS VSS VDD VDD CSEL       sky130_fd_sc_hd__inv_1
xob_dropout    o_dropout      VSS VSS VDD VDD DROPOUT    sky130_fd_sc_hd__inv_1
xob_ready      o_ready        VSS VSS VDD VDD READY      sky130_fd_sc_hd__inv_1
xob_tl4        o_tl4          VSS VSS VDD VDD TL4        sky130_fd_sc_hd__inv_1
xob_tl3        o_tl3          VSS VSS VDD VDD TL3        sky130_fd_sc_hd__inv_1
xob_tl2        o_tl2          VSS VSS VDD VDD TL2        sky130_fd_sc_hd__inv_1
xob_tl1        o_tl1          VSS VSS VDD VDD TL1        sky130_fd_sc_hd__inv_1
xob_tl0        o_tl0          VSS VSS VDD VDD TL0        sky130_fd_sc_hd__inv_1
xob_th4        o_th4          VSS VSS VDD VDD TH4        sky130_fd_sc_hd__inv_1
xob_th3        o_th3          VSS VSS VDD VDD TH3        sky130_fd_sc_hd__inv_1
xob_th2        o_th2          VSS VSS VDD VDD TH2        sky130_fd_sc_hd__inv_1
xob_th1        o_th1          VSS VSS VDD VDD TH1        sky130_fd_sc_hd__inv_1
xob_th0        o_th0          VSS VSS VDD VDD TH0        sky130_fd_sc_hd__inv_1
xob_trim_done  o_trim_done    VSS VSS VDD VDD TRIM_DONE  sky130_fd_sc_hd__inv_1
xob_trim_q4    o_trim_q4      VSS VSS VDD VDD TRIM_Q4    sky130_fd_sc_hd__inv_1
xob_trim_q3    o_trim_q3      VSS VSS VDD VDD TRIM_Q3    sky130_fd_sc_hd__inv_1
xob_trim_q2    o_trim_q2      VSS VSS VDD VDD TRIM_Q2    sky130_fd_sc_hd__inv_1
xob_trim_q1    o_trim_q1      VSS VSS VDD VDD TRIM_Q1    sky130_fd_sc_hd__inv_1
xob_trim_q0    o_trim_q0      VSS VSS VDD VDD TRIM_Q0    sky130_fd_sc_hd__inv_1
.ends yb_logic
