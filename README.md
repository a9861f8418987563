# yelbridge

yelbridge is one biphasic constant-current stimulator channel on SKY130 for an implanted
spinal-cord stimulation SoC. A single 1.8 V current DAC sinks both phases of a sink-regulated
H-bridge and delivers up to 504 uA while the electrodes swing to 5 V. Each electrode is reached
through a high-voltage adapter, a stack of four deep-n-well nfet_01v8 devices whose gates a
cap_mim_m3_1 divider spreads as V_G,k = V_ON + alpha (k - 1)/3 V_E, so no 1.8 V device sees more than
1.98 V. A g5v0d10v5 pfet behind a clamped level shifter connects the anode electrode to VSTIM, a
StrongARM comparator flags DAC dropout, and SystemVerilog logic decodes a 4-bit state bus into the
switch controls.

```
 VSTIM --+---------------------------------------------------+--
   yb_anode0 (level shifter, g5 pfet)   yb_clamp   yb_anode1
         |                        (VSTIM_LO = VSTIM - 3.3 V)  |
 E0 -----+                                                    +----- E1
   yb_hva0 (4 DNW nfet_01v8, MIM divider,              yb_hva1
            reset, ground, select)                     (same cell)
         +------------------- IBUS -----------------------+
                               |
             yb_dac (6 b, 1:8 range) + yb_booster ---------------- TEST
                               |
   IREF -> yb_bias (unit bias and trim, V_REG, V_DO, bias mirrors)
   yb_cmp (StrongARM at CLK) compares IBUS with V_DO, or TEST with VTRIM -> DROPOUT
   yb_ctrl (rtl/yb_ctrl.sv, mapped to sky130_fd_sc_hd) -> yb_nonov -> switch enables
```

## 1. Results

Every figure below comes from the schematic netlists (no block is drawn yet), with the control
logic simulated as the kit's sky130_fd_sc_hd transistors. They were printed by one whole run of
`signoff run signoff/yelbridge.toml` in a clean clone of commit 0854a70, at the corners of the
locked limits (tt: 1.8 V, 27 C, VSTIM 6 V; ss_cold: 1.71 V, 0 C, VSTIM 5 V; ff_hot: 1.89 V, 70 C,
VSTIM 7 V; stress at VSTIM 7 V at every corner). A row marked *open* is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_function_tt (pulse_hi amp_error_pct) | at most 10% | 3.04 | | | met |
| main_function (pulse_hi amp_error_pct) | at most 10% | 3.04 | 4.56 | 23.1 | open |
| charge_balance_lo (pulse_lo charge_mismatch_pct) | at most 1% | 0.75 | 0.024 | 0.28 | met |
| charge_balance_hi (pulse_hi charge_mismatch_pct) | at most 1% | 2.55 | 12.9 | 14.9 | open |
| settle_lo (pulse_lo settle_us) | at most 2 us | 2.41 | 2.56 | 4.26 | open |
| settle_hi (pulse_hi settle_us) | at most 2 us | 19.5 | 9.29 | 19.5 | open |
| overhead (pulse_hi overhead_ua) | at most 90 uA | 35.5 | | | met |
| compliance (current_error_pct, VSTIM 6 V) | at most 2% | 0.005 | 0.004 | 0.015 | met |
| stress_lv (lv_vmax_v) | at most 1.98 V | 6.20 | 6.15 | 7.01 | open |
| stress_hv_vgs (hv_vgs_max_v) | at most 5.5 V | 5.12 | 4.75 | 5.52 | open |
| stress_hv_vds (hv_vds_max_v) | at most 10.5 V | 7.56 | 7.73 | 7.14 | met |
| trim_lo (fs_error_lo_pct) | at most 4% | 4.75 | 1.59 | 1.56 | open |
| trim_hi (fs_error_hi_pct) | at most 4% | 0.57 | 0.64 | 1.43 | met |
| dnl_lo, dnl_hi (worst of 30 samples at tt) | at most 0.8 LSB | 0.161, 0.134 | | | met |
| booster_stability (phase_margin_deg) | at least 45 deg | 86.7 | 86.4 | 86.9 | met |

The untrimmed full-scale error is 0.15% (low range) and 0.57% (high range) at tt, 3.6% and 4.6% at
ss_cold, and 4.3% and 3.6% at ff_hot. The stress run also prints the largest move of V_ON after
power-up (0.28 V at tt and ss_cold, 0.04 V at ff_hot) and the highest bottom node of a stack (1.32 V at tt). The model,
the logic benches and the OpenROAD flow are not built yet, so their rows are open. Of the stretch
rows, charge_balance_lo_stretch reads 0.75% against 0.3% and compliance_stretch (VSTIM 5.7 V)
reads 31.5% at ff_hot, 0.010% at tt and 0.005% at ss_cold.

The main pulse at the typical corner is shown in the following plots (pulse_hi, then pulse_lo), from
the same run.

![pulse_hi at tt](doc/pulse_hi_tt.png)

![pulse_lo at tt](doc/pulse_lo_tt.png)

A whole-channel transient costs 2.6 to 2.9 s of CPU per CLK cycle at tt with KLU (pulse_hi and
pulse_lo: 2,360 s for 807 cycles; stress: 2,400 s for 915 cycles, each ngspice on its own core of
the same run). The mapped logic is most of that cost. The whole sign-off took 73 minutes on 8
cores, so it does not fit the 120-minute CI limit on a 2-core machine.

## 2. Set-up

Two commands do all the set-up on a fresh machine of the project's kind, from the root of a clone.
The first builds the logic's Icarus image and runs the main pulse (pulse_hi) at the typical corner,
printing its figures. The second builds everything, passes the tests and runs the whole sign-off of
both configurations (signoff/hva.toml, the drawn adapter alone, and signoff/yelbridge.toml, the
channel).

```
make pulse
make check
```

`make check` is what CI runs (`.ci/run` installs the packages first, gdstk among them). `make
crossings` runs the block testbenches at the crossings of the ranges (benches/crossings.toml), outside
CI. The plots are made by `scripts/plot_pulse.py` from a pulse run's `pulse.txt`, with matplotlib
installed, and doc/hva_layout.png by `make doc/hva_layout.png` with the klayout module of
`$PYTHON_EXE`. The sign-off needs these tools, which the machine provides: ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## 3. Operation

STATE[3:0] is sampled on CLK and accepted after two equal samples. The codes are listed in the
following table.

| Code | State | E0 | E1 | DAC |
|---|---|---|---|---|
| 0 | RESET | grounded | grounded | off |
| 1 | REST | grounded | grounded | off |
| 2 | ARM | grounded | grounded | biased |
| 3 | GAP | floating | floating | biased |
| 4 | PH_A | cathode | anode at VSTIM | on |
| 5 | PH_A_PASSIVE | cathode | grounded until DROPOUT, then VSTIM | on |
| 6 | PH_B | anode at VSTIM | cathode | on |
| 7 | PH_B_PASSIVE | grounded until DROPOUT, then VSTIM | cathode | on |
| 8, 9 | TRIM_LO, TRIM_HI | grounded | grounded | full scale into TEST |
| 10, 11 | HOLD_E0, HOLD_E1 | grounded / floating | floating / grounded | off |

Every other code is decoded as REST. A pulse is REST, ARM for 2 us, the leading phase for 20 us, GAP
for 10 us, the balancing phase for 20 us, HOLD of the last cathode for 3 us and REST.

The stack dividers are restored whenever REST or RESET has held for 136 clocks (10 us) since the last
other state or since RST_N. By estimate, that dwell lets the current-limited ground paths (0.9 mA at
the slow corner) bring any load charged by one 20 us phase at 504 uA below about 2.5 V, where the
restore still keeps the top stack device under 1.98 V. The stress testbench aborts a 504 uA pulse and
selects RESET 2 us later to show it with 2.5 nF. At 70 C in the fast corner the floating gate nodes of
a blocking stack drift by up to 6.9 V/s through the reset switches' junctions, and the top device
reaches 1.98 V after 0.22 s (yb_hva leakage run, schematic). A REST of at least 10 us must therefore
come at least every 0.2 s, which a pulse train with such a REST between its pulses meets.

DROPOUT is cleared on entering a phase and acted on after two consecutive comparator decisions. It
is ignored for the first 1.5 us of an active phase, where the anode is still rising, and for the first
0.5 us of a passive phase. The comparator decides on the rising edge of CLK and the logic takes its
output on the falling edge.

CLK is buffered inside the channel by a kit clock buffer, so the pin drives one gate. The channel is
simulated with CLK edges of 2 ns (1.6 ns from 10 to 90%) through 100 ohm, and the logic's timing is
signed with a 2 ns input transition. The SoC must keep CLK running while a phase is selected. A
stopped CLK holds the last state, including an active phase, and the anode then charges the load
without limit.

## 4. Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top cell yb_channel |
| rtl/yb_ctrl.sv | state register, decoder, restore dwell, DROPOUT filter and handover |
| layout/ | the gdstk script that draws yb_hva, and the script of its picture (doc/hva_layout.png) |
| benches/ | ngspice testbenches, the d_cosim wrapper of the logic, and the crossing configuration |
| yelbridge/ | measurement code (charge, settling, stress scan, DNL), the trim search and the compliance command |
| sizing/ | gm/ID and delay tables built from ngspice sweeps into build/sizing |
| scripts/ | Yosys script of the logic and the README plot |
| tests/ | pytest tests, the logic testbench, test inputs (cases/) and planted faults (faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and plots |
