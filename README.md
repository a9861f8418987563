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
   yb_ctrl (rtl/yb_ctrl.sv, co-simulated behind kit cells) -> yb_nonov -> switch enables
```

## 1. Results

The figures below were printed by `.ci/run` in a clean clone of commit d47cae8 (`signoff run` of
both configurations). The whole-channel testbenches simulate the extracted adapter (yb_hva, drawn
by layout/hva.py, capacitance only) and every other block as its schematic, with the control logic
co-simulated from its RTL behind kit cells. The block testbenches (trim, dnl, booster) simulate
schematics only. The corners are those of the locked limits (tt: 1.8 V, 27 C, VSTIM 6 V; ss_cold:
1.71 V, 0 C, VSTIM 5 V; ff_hot: 1.89 V, 70 C, VSTIM 7 V; stress at VSTIM 7 V at every corner). A
row marked *open* is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_function (pulse_hi amp_error_pct) | at most 10% | 0.58 | 0.22 | 1.79 | met |
| charge_balance_lo (pulse_lo charge_mismatch_pct) | at most 1% | 0.11 | 0.14 | 0.10 | met |
| charge_balance_hi (pulse_hi charge_mismatch_pct) | at most 1% | 0.58 | 0.76 | 0.51 | met |
| settle_lo (pulse_lo settle_us) | at most 2 us | 0.87 | 0.88 | 0.83 | met |
| settle_hi (pulse_hi settle_us) | at most 2 us | 16.48 | 16.43 | 16.37 | open |
| overhead (pulse_hi overhead_ua) | at most 90 uA | 41.7 | | | met |
| compliance (current_error_pct, VSTIM 6 V) | at most 2% | 0.002 | 0.003 | 0.005 | met |
| stress_lv (lv_vmax_v) | at most 1.98 V | 5.53 | 5.32 | 5.58 | open |
| stress_hv_vgs (hv_vgs_max_v) | at most 5.5 V | 3.90 | 4.18 | 3.96 | met |
| stress_hv_vds (hv_vds_max_v) | at most 10.5 V | 7.47 | 7.54 | 7.49 | met |
| trim_lo (fs_error_lo_pct) | at most 4% | 0.43 to 1.06 over the corners | | | met |
| trim_hi (fs_error_hi_pct) | at most 4% | 0.99 to 1.74 over the corners | | | met |
| dnl_lo, dnl_hi (worst of 30 samples at tt) | at most 0.8 LSB | 0.52, 0.29 | | | met |
| booster_stability (phase_margin_deg) | at least 45 deg | 86.8 | 86.6 | 87.0 | met |
| hva_stress_lv (adapter alone, extracted, VSTIM 7 V) | at most 1.98 V | 1.852 | 1.884 | 1.936 | met |

The compliance testbench first picks the trim code whose high-range full scale lies nearest 504 uA
(codes 16, 16 and 18), then sets the load to 5.0 V over that current, so the swing reads 5.00 V at
every corner, and no DROPOUT was set. The untrimmed full-scale error is 0.43% (low range) and 0.44%
(high range) at tt, 4.35% and 0.02% at ss_cold, and 3.79% and 1.74% at ff_hot. Of the stretch rows,
charge_balance_lo_stretch and compliance_stretch (VSTIM 5.7 V, 0.022% at most) are met and
charge_balance_hi_stretch reads 0.76% against 0.3%. The stress run prints V_ON moving by 0.11 V at
most after the restore (0.13 V at ff_hot), a bottom node at 1.26 V at most (1.50 V at ff_hot) and gate
steps of 1.63, 1.57 and 1.59 V from the top while the electrode stands at 7.17 V (tt). The adapter
alone passes DRC (KLayout and Magic) and LVS, and its planted layout fault is caught.

The stress_lv figure is an artefact of the kit's charge model on trim-leg nodes that carry almost no
current while VPT settles at power-up (design notes section 5). Beneath it the run shows a real case:
the adapter's ground device holds 2.20 V while REST discharges an aborted 504 uA pulse, listed in
`signoff/pending` as hva-ground-vgs. The pulse_hi and pulse_lo runs print a note that an operating
point converged only through ngspice's transient fallback. The model, the logic testbenches, the
OpenROAD flow, yb_trim and the datasheet are not built yet, so their rows are open.

The CPU time of each run, with each ngspice on its own core of the same `.ci/run`, is listed in the
following table. The sign-off of the channel took 50 minutes on 8 cores and the whole `.ci/run` 52
minutes, with 318 minutes of CPU, so it misses the 30-minute aim and does not fit 100 minutes on 2
cores (open as ci-time).

| Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse_hi (66.8 us) | 17.1 min | 15.6 min | 18.9 min |
| pulse_lo (66.8 us) | 18.0 min | 17.1 min | 19.3 min |
| compliance, VSTIM 6.0 V (trim sweep and 57.7 us) | 15.1 min | 13.0 min | 16.0 min |
| compliance, VSTIM 5.7 V | 15.3 min | 13.5 min | 15.2 min |
| stress (101.9 us, gear) | 36.1 min | 31.8 min | 33.7 min |
| trim | 2.0 min | 2.0 min | 2.1 min |
| dnl (30 samples at tt), booster | under 1 min each | | |

The main pulse at the typical corner is shown in the following plots (pulse_hi, then pulse_lo), drawn
by scripts/plot_pulse.py from the same run.

![pulse_hi at tt](doc/pulse_hi_tt.png)

![pulse_lo at tt](doc/pulse_lo_tt.png)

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
crossings` runs the block testbenches at the crossings of the ranges (benches/crossings.toml), `make
leakage` the divider's leakage record and `make model-records` the model's DNL, INL and trim-yield
records over 1,000 dies, all outside CI. The plots are made by `scripts/plot_pulse.py` from a pulse run's `pulse.txt`, with matplotlib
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
| rtl/yb_trim.sv | successive-approximation trim search with one register per range |
| rtl/yb_logic.sv | the one top of the logic, yb_ctrl and yb_trim |
| flow/ | settings and constraints of the stock OpenROAD flow (scripts/logic_flow.py runs it) |
| layout/ | the gdstk script that draws yb_hva, and the script of its picture (doc/hva_layout.png) |
| benches/ | ngspice testbenches, the d_cosim wrappers of the logic, the model's block runs and the crossing configuration |
| yelbridge/ | measurement code (charge, settling, stress scan, DNL), the model and its testbench, the trim, compliance and logic commands |
| sizing/ | gm/ID and delay tables built from ngspice sweeps into build/sizing |
| scripts/ | Yosys script of the logic, the flow script, the model's records and the datasheet plots and table |
| tests/ | pytest tests, the logic testbench, test inputs (cases/) and planted faults (faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
