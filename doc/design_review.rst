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
     - RST_N resets to REST, RESET restores the divider only after 28 clocks
       of REST, STATE needs two equal samples, and every testbench starts with
       REST and RESET.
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
       and 73 minutes for the whole sign-off on 8 cores, recorded in the
       README. A 2-core machine would exceed 120 minutes (open).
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
