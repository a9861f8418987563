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

RESULTS_TABLE

## 2. Set-up

Two commands do all the set-up on a fresh machine of the project's kind, from the root of a clone.
The first builds the logic netlist and runs the main pulse (pulse_hi) at the typical corner, printing
its figures. The second builds everything, passes the tests and runs the whole sign-off.

```
make pulse
make check
```

`make check` is what CI runs (`.ci/run` installs the packages first). It needs these tools, which the
machine provides: ngspice 45, Yosys with read_slang, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is
the one list of what is not met or not built yet.

## 3. Operation

STATE[3:0] is sampled on CLK and accepted after two equal samples. The codes are listed in the
following table.

| Code | State | E0 | E1 | DAC |
|---|---|---|---|---|
| 0 | RESET | grounded, divider restored after 2 us of REST | grounded, divider restored | off |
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

The SoC must keep CLK running while a phase is selected. A stopped CLK holds the last state, including
an active phase, and the anode then charges the load without limit.

## 4. Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top cell yb_channel |
| rtl/yb_ctrl.sv | state register, decoder, RESET dwell, DROPOUT filter and handover |
| benches/ | ngspice testbenches |
| yelbridge/ | measurement code (charge, settling, stress scan, DNL) and the trim search |
| sizing/ | gm/ID and delay tables built from ngspice sweeps into build/sizing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
