.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the channel plan
.. ------------------------------------------------------------------------------

========================
yelbridge design review
========================

1. Findings
===========

The architecture plan was reviewed before any circuit was drawn. Each finding
below names the case that broke the plan, its severity, the fix as built in the
first-cut channel, and the testbench or test that covers it. A row marked
*open* has its covering figure listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - pulse_hi: a 7 V anode jump in 0.7 us at the passive switch-over adds
       1.5 pF x 10 V/us to I_load, and a dead-time float lets both electrodes
       fall, so settle_us reads about 14.6 us.
     - blocks settle_hi
     - yb_ctrl turns the anode on while the current-limited ground path still
       holds the electrode and releases the ground 4 clocks later. yb_anode
       then slews the electrode through its Miller capacitor (0.5 pF) at
       about 1.2 V/us, with the fast current only at a phase start. The first
       sign-off run still shows spikes in this handover (open, see the design
       notes).
     - pulse_hi settle_us at every corner
   * - R2
     - Stress bench at VSTIM 7 V: during a dead time the DAC keeps sinking
       504 uA, E0 falls to -0.6 V and the bottom device sees more than 2 V.
     - blocks stress_lv
     - The same overlapping handover, so the electrode never floats while the
       DAC draws.
     - stress lv_vmax_v at ff_hot
   * - R3
     - pulse_lo: 2.52 V across 40 kohm against 0.50 V on the capacitor, so a
       passive balancing phase drops out at once and loses a clock of current.
     - charge_balance_lo at risk
     - The state bus picks the balancing mode. pulse_lo runs PH_B and
       pulse_hi runs PH_B_PASSIVE, and DROPOUT reports which case was met.
     - pulse_lo charge_mismatch_pct at every corner
   * - R4
     - pulse_lo at tt: the 1 pF pads were missing from the charge budget.
     - charge_balance_lo at risk
     - Every whole-channel testbench has 1 pF on each electrode. HOLD_E0 and
       HOLD_E1 ground the last cathode while the anode floats, so the anode's
       pad charge returns through the load.
     - pulse_lo and pulse_hi charge_mismatch_pct
   * - R5
     - pulse_hi: REST drains the residue on 2.5 nF within the old window, so
       a 3% mismatch would print below 1%.
     - false pass of charge_balance_hi
     - The charge window ends with HOLD_E1, before REST.
     - tests/test_measure.py (residue drained after the window), pulse_hi
   * - R6
     - Steering the unselected units into a dump draws 256 uA at CODE 31.
     - blocks overhead
     - Each bit has its own switch to the summing node, so unselected units
       carry no current. ENL and ENH switch off the idle range's reference.
     - pulse_hi overhead_ua at tt
   * - R7
     - The divider pushes 1.4 to 3.5 pC into V_ON per swing and only 2 uA
       pulls it down, so V_ON passes 2 V at ff_hot.
     - stress_lv at risk
     - V_ON comes from a deep-n-well nfet_01v8_lvt diode (50/0.5) with a 2 uA
       sink and 6.8 pF of gate capacitance. Divider units are 1 pF.
     - stress von_dev_max_v and lv_vmax_v
   * - R8
     - PH_B_PASSIVE start: V_ON dips, IBUS follows below V_DO, and a stale
       DROPOUT lifts the anode with charge still on the load.
     - charge_balance_hi at risk
     - yb_ctrl clears DROPOUT on phase entry, ignores the first 7 clocks and
       needs two consecutive decisions.
     - tests/test_ctrl.py, pulse_hi
   * - R9
     - Code 0 reached straight from GAP, by RST_N or by a mis-sampled code
       pulls a gate node low while its electrode is at 7 V.
     - destroys devices
     - RST_N resets to REST, the divider is restored only after 136 clocks
       (10 us) of REST or RESET (case P1), STATE needs two equal samples, and
       every testbench starts with REST and RESET.
     - tests/test_ctrl.py (GAP to RESET), stress
   * - R10
     - VSTIM before VDD: both level-shifter inputs are low and the anode is
       weakly on while V_ON is 0 V.
     - stress_lv at risk
     - A weak pull-up (six 0.42/20 pfets in series from VSTIM, gate at VSTIM_LO)
       holds each anode gate at VSTIM, and a leak in yb_clamp keeps VSTIM_LO
       below VSTIM without VDD. The stress testbench starts each level
       shifter with its gate node low.
     - stress at every corner
   * - R11
     - A stopped CLK holds an active phase and charges the load without
       limit.
     - minor
     - No circuit fix. The README states that CLK must run while a phase is
       selected.
     - known limitation
   * - R12
     - About 1 s of CPU per CLK cycle gives about 57 min of CI on 8 cores.
     - CI time at risk
     - KLU, pulse windows of 59.5 us and a stress window of 67.5 us, a fault
       aimed at the dnl row only. Measured: about 2.9 s of CPU per CLK cycle
       and 73 minutes for the whole sign-off on 8 cores in the first round.
       The whole .ci/run of commit fe485a7 took 15.1 minutes on 8 cores
       with 98 minutes of CPU, recorded in the README; the same testbenches
       ran about three times slower on other days, and 2 cores were not
       run.
     - CI wall time
   * - R13
     - A rising electrode pumps a blocking stack's floating bottom node to
       about 2.6 V.
     - blocks stress_lv
     - A 0.87 uA bleed on the bottom node runs while the stack's own anode is
       on, so the blocking stack conducts that current and every device keeps
       about a third of alpha V_E. The first run printed 1.32 V at most on a
       bottom node.
     - stress bot_max_v and lv_vmax_v
   * - R14
     - A StrongARM wired to IBUS kicks back every clock and moves I_load by
       up to 9.8%.
     - settle_hi at risk
     - yb_cmp reaches IBUS through a 0.42/20 switch into 0.54 pF, an RC of
       about 0.1 us, so kickback returns spread out.
     - pulse_hi and pulse_lo settle_us
   * - R15
     - An nfet_01v8 diode leaves V_ON at 1.22 V in ss_cold and IBUS near
       V_DO.
     - compliance at risk
     - V_ON from a deep-n-well nfet_01v8_lvt 50/0.5 diode, M1 160 um wide.
     - compliance, stress
   * - R16
     - The clamp sink sits at VSTIM_LO, up to 3.7 V.
     - stress_lv as built
     - A g5v0d10v5 cascode gated by VDD shields the 1.8 V mirror. The trim
       command uses R_T of 14.3 kohm and 1.79 kohm.
     - stress, trim

2. Findings on the first channel
================================

The first channel (schematic, logic as the kit's transistors) was read block by
block and rerun with inner nodes saved. Each row below names the failing case,
its severity, the fix as built and the run that covers it. Figures of the
covering runs are in the README and, where a row is still unmet, in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R17
     - The mapped logic's flops upset at the 2 ns CLK edges of the
       testbenches (no clock buffer, transitions over the cells' limit), so
       PH_A lost whole clocks of current at ff_hot.
     - blocks every whole-channel row
     - yb_ctrl is co-simulated from its RTL through d_cosim behind kit
       buffers, and a kit clkbuf_4 in yb_channel drives the comparator and
       the logic. The README states the CLK edge the channel is signed for.
       The logic's own timing goes to the OpenROAD flow.
     - pulse_hi main_function at every corner
   * - R18
     - The transistor logic was 80% of a whole-channel transient, and the
       sign-off took 73 minutes on 8 cores.
     - CI cannot land on 2 cores
     - Co-simulation, relaxed reltol and vntol checked against the default
       tolerances, and xtrtol=3 checked against trtol=1 on pulse_hi. Each
       testbench's CPU time is recorded in the README.
     - CI wall time and the README's CPU table
   * - R19
     - The ground was released 0.3 us after the anode switch, before the
       pfet conducted, so the anode electrode floated below ground and the
       load discharged through both stacks.
     - blocks charge_balance_hi
     - The ground is held for 8 clocks after A, and yb_nonov lowers the
       ground gate over about 1.5 us whenever G falls with the anode on, so
       the ground lets go only as the pfet takes the current. F is never
       driven in a passive phase.
     - pulse_hi charge and settling, hv_handover block testbench
   * - R20
     - Closing the bit switches lifted the off units' drains and kicked
       VB_HI, so the cascode carried 342 uA for 0.8 us at CODE 31.
     - blocks settle_lo, settle_hi
     - DAC units of a quarter of the gate area at the same W/L, a
       high-range diode of half a unit, and trim and range legs steered into
       a dump instead of opened. The DAC alone settles in 0.16 to 0.29 us.
     - pulse_lo and pulse_hi settle_us, dac_step block testbench
   * - R21
     - GAP leaves the pair floating, and the ground switch of the passive
       phase and of HOLD pulls the node charge of the other electrode through
       the load.
     - charge_balance_hi at risk
     - The ground device is current-limited to about 1 mA (0.90 to 1.16 mA
       over the corners). The charge is counted in charge_mismatch_pct.
     - pulse_hi charge_mismatch_pct at every corner
   * - R22
     - With VDD absent the anode's Miller capacitor held AG near the
       electrode as VSTIM rose, both anodes conducted, and RG rose to about
       6 V because RDIV_N was 0.
     - destroys devices
     - An active hold-off, biased from VSTIM, holds AG at VSTIM, sets each
       level shifter to anode-off and holds RG and VSTIM_LO low while VDD is
       absent.
     - hv_holdoff block testbench, stress
   * - R23
     - The stress testbench started with VSTIM at 0, so its anode-on start
       tested nothing, and VDD was absent for about 1 us only.
     - stress coverage
     - VSTIM stands at 7 V for 20 us with VDD absent, CLK stopped and each
       latch started anode-on. The scan prints the five worst devices of each
       figure with their time above the limit, and the run uses gear.
     - stress at every corner
   * - R24
     - The blocking stack's bottom device held 2.14 V, because the equal
       divider put the top gate at 0.80 of E.
     - blocks stress_lv
     - Units of 0.125 pF in the ratio 10:14:15:16 from the electrode down,
       set on the extracted layout. The stress run prints the three gate
       steps.
     - stress gate_step figures, hva_stress_lv
   * - R25
     - V_DO sat at the IBUS ceiling at ss_cold, so DROPOUT could latch at the
       first decision of a passive phase.
     - charge_balance_hi at risk at ss_cold
     - V_DO is a copy of the V_REG follower raised by 5 uA through 24 kohm,
       0.40 to 0.42 V over the corners. M1 is now 240 um wide, which raised
       the ceiling to 0.555 V at 504 uA at ss_cold.
     - compliance, pulse_hi at ss_cold
   * - R26
     - The low-range trim missed at tt with 14.3 kohm on TEST against a stiff
       VTRIM.
     - trim_lo
     - The cause was the floating trim legs, whose charge moved VB_LO when a
       trial closed them, not the source impedance. With the legs steered,
       trim_lo reads at most 1.1% over the corners.
     - trim
   * - R27
     - Switched-off trim legs floated, DROP pulsed at the rising CLK edge on
       which the logic sampled it, and RDIV glitched at REST to ARM.
     - stress artefacts and real risk
     - DROP is taken on the falling edge of CLK, RDIV comes from a register,
       every trim and range leg is steered into a dump, and the booster's
       tail is held low while it is off. The trim-leg stacks still swing
       below ground while VPT settles at power-up (open).
     - tests/test_ctrl.py (glitch at the rising edge), stress
   * - R28
     - Two instances of yb_bias shared a name, mirror legs made with m=
       shared one mismatch draw, and the stack's deep n-well junctions were
       not modelled.
     - minor
     - Instance names are unique, and the mirror legs, base legs and booster
       tail are separate instances. The binary trim weights stay copies made
       with m, since their matching is of no concern (design notes). Each DAC
       bit is one instance with m and the kit's mult both set to its number
       of units, so it draws the spread of that many independent units
       (design notes section 7.4). The
       stack's deep n-wells are tied to VSTIM in the layout. The kit's pw2dn card still stops the
       operating point of a floating stack node even in reverse bias, and
       Magic does not extract these diodes, so they stay out of the netlist
       (listed in ``signoff/pending``).
     - dnl, stress

3. Cases from the second reading of the plan
============================================

A second reading of the plan and the specification gave six cases. Those that
held for the design are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - P1
     - A 504 uA pulse aborted after PH_A leaves 4 V on 2.5 nF, and a RESET
       2 us later returned the stack gates to V_ON with the electrode still
       near 3 V.
     - destroys devices
     - The divider is restored only after 136 clocks (10 us) of REST or
       RESET, which covers one phase of charge at the smallest ground current.
     - stress (aborted pulse, then RESET)
   * - P2
     - Nothing restored the floating divider during a pulse train. The gate
       nodes drift by up to 6.9 V/s at 70 C through the reset switches'
       junctions, and the top device passes 1.98 V after 0.22 s.
     - destroys devices in use
     - REST restores the divider by itself after the same dwell, so a REST
       of 10 us or more at least every 0.2 s keeps the stack safe. The README
       states the interval.
     - yb_hva leakage run at ff_hot, tests/test_ctrl.py
   * - P4
     - The stress run at CODE 63 never completed its handover, so the
       electrode never passed VSTIM.
     - stress coverage
     - The stress run adds a pulse at CODE 10 whose 9 us PH_A leaves the load
       below the dropout point, so the passive handover completes and the
       cathode rises above VSTIM by the charge left (F6).
     - stress
   * - P5
     - DROPOUT was ignored for 0.5 us only, so a pulse within compliance
       could latch it while the anode was still rising.
     - false flag to the SoC
     - Active phases ignore the first 1.5 us of decisions, passive phases
       0.5 us. The compliance command fails if DROPOUT is set in a phase that
       meets its current.
     - compliance, tests/test_ctrl.py
   * - P6
     - The compliance testbench could pass with a low current and less than
       5 V of swing.
     - compliance could pass falsely
     - The compliance command first picks the trim code whose full scale
       lies nearest 504 uA, then sets the load to 5.0 V over that current,
       and prints the swing.
     - compliance at every corner
   * - P3
     - Production trim would be lost at a power cycle if the search
       registers replaced the TRIM pins, and an implant has no test resistor
       to search again.
     - trim lost in the field
     - TRIM_LO and TRIM_HI stay inputs that set the DAC outside the trim
       states. yb_trim acts only in TRIM_LO and TRIM_HI, and its result
       leaves on TRIM_Q (with TRIM_DONE) for the SoC to store.
     - logic_tb (pins take the trim back after a search and after RST_N),
       trim

4. Findings of the last round
=============================

The model, the trim logic, the flow and the run-time work brought the findings
below. None of them changes a locked limit.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - F1
     - The DAC's cascode gate is not held while the DAC is biased with its
       output open (ARM and GAP). In pulse_hi at tt it stood at 1.08 V at the
       end of ARM and 0.39 V at the end of GAP, so each phase start loses a
       charge that depends on the time spent there (about 42 pC at PH_A, 0.85%
       of the phase charge, in the model's block run at tt).
     - charge balance and model accuracy
     - None yet (row R35 of section 5). The charge-balance rows are met with
       it, and the model measures the phase-start charge in its own block
       run. Holding the cascode gate at its working level in ARM and GAP would
       remove it.
     - model (phase-start charge), charge_balance_hi
   * - F2
     - The 44 dummy MIM units of the drawn adapter have both plates joined
       and tied to nothing, so each is a floating metal net in the
       extraction. The operating point of every whole-channel testbench
       fails on one of them (net_95_86_51_m3), and ngspice falls back to its
       transient operating point.
     - simulation trust, floating node in the IP
     - Both plates of every dummy are tied to VSS in layout/hva.py (row R34
       of section 5).
     - pulse_hi and pulse_lo logs (transient fallback note)
   * - F3
     - The low-range unit spread is 2.37% of a unit in 30 mismatch samples of
       separate unit devices (tt), above the 1.5% budget of yb_dac.
     - budget missed
     - None. The DNL rows are met (0.52 LSB worst of 30 samples), and the
       model gives 0.68 LSB at worst over 1,000 dies.
     - dnl, make model-records
   * - F4
     - The 2 ns input edge of the testbenches exceeds the 1.5 ns
       max_transition of sky130_fd_sc_hd, so the flow extrapolates the delays
       of the input buffers.
     - logic timing
     - The datasheet asks for logic edges of 1.5 ns or less. The slack rows
       are met with the 2 ns transition (13.8 ns setup, 0.12 ns hold).
     - logic_flow
   * - F5
     - One d_cosim image of the whole logic with 45 outputs stalled the
       transient at its first step, and with the outputs in two vectors ran
       about a hundred times slower than yb_ctrl's 29 outputs.
     - trim testbench time
     - The trim testbench's wrapper passes only the 31 outputs that it loads.
       TRIM_Q is read through TL and TH, which carry the search register
       until the trim state ends.
     - trim
   * - F6
     - The low-code pulse of the stress run kept 0.47 V on the load to the
       end of PH_B_PASSIVE, so DROPOUT never came, the anode electrode stayed
       grounded and the case of P4 was not run.
     - stress coverage
     - The PH_A of that pulse is 9 us, so the handover starts about 2 us
       into the passive phase and the cathode reaches 7.26 V at tt.
     - stress

5. Findings of the third landing
================================

The channel as landed was signed off again from a clean clone and read as a
design review, with stress and pulse_hi rerun and their inner nodes saved. Rows
marked *next* belong to the handover, phase-start, trim, reset and model work
that follows and are listed in ``signoff/pending``. The figures of the covering
runs are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - R29
     - ``.ci/run`` in a clean clone stopped in pytest, because the plot
       script imports matplotlib, which only a hand install had provided.
     - a fresh machine cannot pass CI
     - The Makefile builds a fresh virtual environment (build/venv) with
       every package that anything in the project imports, and puts it first
       on the path of every recipe and of every command that signoff starts.
       ``.ci/run`` removes any old one first.
     - ``.ci/run`` in a clean clone
   * - R30
     - The trim legs of yb_bias were stacks of 0.42/20 pfets with pfet
       selects and dumps. While VPT settled after power-up their inner nodes
       fell to -3.7 V, because only one-way pfet paths could refill them
       (5.53 V in stress at tt).
     - blocks stress_lv
     - Each trim leg is one 0.42/20 pfet on its own diode (VPTRIM, 0.87 uA),
       with weights of 1 to 16 (low range) and 2 to 32 (high range). Every
       select is a transmission gate and every dump an nfet to VSS, so each
       switched node always has a conducting nfet. nfet-only selects were
       tried and stay off at ss_cold. Trim step 0.97% (low) and 0.96% (high)
       at tt.
     - stress at every corner, trim, dnl, overhead
   * - R31
     - REST after an aborted 504 uA pulse: E1's ground path sinks about
       1 mA, E0's ground device carries it in reverse with its gate at VDD,
       BOT0 sits at -0.42 V and the device holds 2.20 V from drain to gate.
       IBUS follows BOT0 through the select switch and the comparator's
       input switch holds 2.15 V.
     - destroys devices
     - The ground gates swing to VGR, an lvt follower one threshold under
       VDD (1.14 V at ss_cold, 1.27 V at tt, 1.40 V at ff_hot), and the ground
       device is 18 um wide. The comparator holds IBUS at VSS while the DAC
       is unbiased. The restore dwell stays at 136 clocks, since the load of the
       aborted pulse is at 0.09 V at the restore at ss_cold.
       The ground enable now rises more slowly (76 ns to VDD/2 at the slow
       crossing), listed as nonov-ground-edge.
     - stress at every corner, hva, the aborted pulse of stress
   * - R32
     - With VDD absent the electrodes sat at 2.4 to 2.6 V where the operating
       point put them, while the stack gates stayed at 0 V (2.60 V on the top
       device for 32 us).
     - destroys devices
     - With VDD absent each anode's hold-off signal also pulls its electrode
       to VSS (about 15 uA), so the stack comes to rest with every terminal
       at 0 V. stress starts both electrodes and the load at 0 V by .ic, and
       stress_start starts E1 at VSTIM and E0 at VSTIM/2 with the divider
       charged to match.
     - stress and stress_start at every corner
   * - R33
     - The passive handover is open loop, so the cathode's node charge
       passes through the load at the ground release (I_load +2.1 to +2.2%).
     - blocks settle_hi
     - *next*: a regulated handover.
     - settle_hi (pending)
   * - R34
     - The adapter's 44 dummy MIM units floated, so every whole-channel
       operating point failed and fell back to a transient one with the
       electrodes at about 1.35 V.
     - simulation trust, floating node in the IP
     - Both plates of every dummy are tied to VSS in layout/hva.py, and every
       whole-channel testbench starts with the electrodes and the load at
       0 V. No log shows the fallback note.
     - pulse_hi, pulse_lo, compliance and stress logs
   * - R35
     - The DAC's cascode gate drifts in ARM and GAP, so the phase-start
       charge depends on their length.
     - charge balance at other timing
     - *next*
     - charge_balance_hi (pending)
   * - R36
     - A pulse asked within 136 clocks of RST_N ran with the dividers never
       restored (3.83 V on the top stack device for 53 us).
     - destroys devices
     - Until a restore has completed since RST_N, ARM, GAP, the phases and
       the HOLD states decode as REST, and the new output READY stays low.
     - logic_tb, stress_start (PH_A asked at clock 60)
   * - R37
     - The model's tests compare charges with an absolute tolerance that
       swallows every femtocoulomb term.
     - the model's tests cannot fail
     - *next*
     - pytest (pending)
   * - R38
     - The trim search lands up to one step under the target.
     - trim accuracy
     - *next*
     - trim (pending)
   * - R39
     - RST_N is released with no synchronizer.
     - logic upset at reset
     - *next*
     - logic_reset (pending)
   * - R40
     - Every track of layout/hva.py started at x = 104.6 um, and the BLD
       track's coupling to GND_EN set the 1.936 V of hva_stress_lv at
       ff_hot.
     - hva_stress_lv margin
     - Each track runs from its net's first terminal to its last (1,141 fF
       of wiring against 1,389 fF). Each row's top-plate strip leaves the row
       after its last active unit, so the tied dummies add little to the
       gate nodes.
     - hva at every corner
   * - R41
     - The divider is grouped in rows rather than common-centroid, each stack
       device has one tap strip rather than a ring, and ports have no pin
       shapes.
     - matching and robustness
     - *next*
     - hva (pending)
   * - R42
     - The datasheet mixed the figures of three commits.
     - the datasheet misleads
     - *next*: one sign-off behind every figure. The README's results of
       this round come from one clean-clone run.
     - reading (pending)
   * - R43
     - The stress_lv row called its figure an artefact, and the ci-time row
       cited a run that a clean clone did not repeat.
     - pending list untrue
     - Each pending row states what the last run shows, with the run named.
     - reading

6. Findings of the full-scale passive phase
===========================================

A stress scan through a full-scale pulse and its passive balancing phase
brought the finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - R44
     - After GAP the DAC switch closed before the select: IBUS stepped from
       0 V to the stack's bottom node (2.25 V).
     - destroys devices
     - yb_nonov holds OI low until a select is on; bleed gates use VGR.
     - stress_passive at each corner

7. Findings of the trim search on the channel
=============================================

A trim testbench on the whole channel brought the finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - R45
     - yb_channel held yb_ctrl alone: no trim search, no TRIM_DONE or TRIM_Q
       pins.
     - production trim missing
     - yb_channel holds yb_logic; TL and TH set the bias, and the logic gates
       the comparator clock.
     - trim_channel at each corner, both ranges

8. Findings of the settling at code 1
=====================================

A settling testbench at code 1 of the low range brought the finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - R46
     - Code 1, low range: INP charged through the load for microseconds;
       2.11 us at tt.
     - settling missed
     - IBUS and V_DO input switches lvt 0.5/10 um, above threshold at 1.25 V.
     - settle_code1 at each corner

9. Findings of the datasheet's conditions
=========================================

A reading of the datasheet against the testbenches brought the finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 10 35 24

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - R47
     - The 1 pF each electrode needs and the trim rows' per-corner search
       were only testbench conditions.
     - datasheet incomplete
     - Pin table and section 3 state the 1 pF; section 4.4 the trim
       condition.
     - stress rows with 1 pF
