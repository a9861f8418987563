.. ------------------------------------------------------------------------------
.. datasheet.rst  yelbridge stimulator channel datasheet
.. ------------------------------------------------------------------------------

==================================================
yelbridge biphasic stimulator channel, SKY130
==================================================

1. Description
==============

yelbridge is one biphasic constant-current stimulator channel for an implanted
spinal-cord stimulation SoC on SKY130. A single 1.8 V current DAC sinks both
phases of a sink-regulated H-bridge and delivers up to 504 uA while the
electrodes swing to 5 V. Each electrode reaches the DAC through a high-voltage
adapter, a stack of four deep-n-well nfet_01v8 devices whose gates a
cap_mim_m3_1 divider spreads as V_G,k = V_ON + alpha (k - 1)/3 V_E, so no
1.8 V device sees more than 1.98 V while the electrode swings to VSTIM. A
g5v0d10v5 pfet behind a clamped level shifter connects the anode electrode to
VSTIM. A StrongARM comparator flags DAC dropout, and the logic decodes a 4-bit
state bus into the switch controls and trims the full-scale current of each
range at production test.

The channel is built from the blocks below. The adapter (yb_hva) is drawn and
extracted; every other block is a hand-written schematic, and the logic is
synthesisable SystemVerilog.

.. code-block:: text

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
      yb_logic = yb_ctrl + yb_trim (rtl/) -> yb_nonov -> switch enables

2. Pins
=======

The pins of the channel are listed in the following table. Logic pins are
1.8 V CMOS levels referred to VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 22 36

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - input
     - 1.71 to 1.89 V
     - core and logic supply
   * - VSS
     - ground
     - input
     - 0 V
     - ground and substrate
   * - VSTIM
     - supply
     - input
     - 5.0 to 7.0 V
     - stimulation supply
   * - E0, E1
     - analog
     - inout
     - -0.1 V to VSTIM + 0.5 V
     - electrodes; each must carry at least 1 pF to VSS (its pad), since with
       less the bleed switch of the anode's adapter exceeds 1.98 V at the start
       of PH_A at ff_hot
   * - IREF
     - analog
     - input
     - 5 uA into the pin
     - reference current
   * - CLK
     - logic
     - input
     - 13.56 MHz
     - comparator and logic clock
   * - RST_N
     - logic
     - input
     - 0 to VDD
     - asynchronous reset, active low
   * - STATE[3:0]
     - logic
     - input
     - 0 to VDD
     - state bus, sampled on the rising edge of CLK
   * - CODE[5:0], RANGE
     - logic
     - input
     - 0 to VDD
     - amplitude, 1 uA LSB (RANGE 0) or 8 uA LSB (RANGE 1)
   * - TRIM_LO[4:0], TRIM_HI[4:0]
     - logic
     - input
     - 0 to VDD
     - stored full-scale trim code of each range
   * - TEST
     - analog
     - inout
     - 0.5 to 0.7 V
     - DAC full-scale current in the trim states
   * - VTRIM
     - analog
     - input
     - 0.6 V
     - reference of the trim comparison
   * - DROPOUT
     - logic
     - output
     - 0 to VDD
     - IBUS fell below V_DO in the phase
   * - READY
     - logic
     - output
     - 0 to VDD
     - divider restored since RST_N, pulses accepted
   * - TRIM_DONE, TRIM_Q[4:0]
     - logic
     - output
     - 0 to VDD
     - trim search finished, and its code, of the range that RANGE selects

3. Conditions
=============

Every figure is simulated in ngspice at the three corners of the following
table. The stress rows are taken at VSTIM 7 V at every corner, and the
compliance rows at VSTIM 6 V (5.7 V for the stretch row).

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 32

   * - Corner
     - Process
     - VDD
     - Temperature
     - VSTIM
     - Passives
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - 6.0 V
     - typical
   * - ss_cold
     - slow
     - 1.71 V
     - 0 C
     - 5.0 V
     - resistors and capacitors high
   * - ff_hot
     - fast
     - 1.89 V
     - 70 C
     - 7.0 V
     - resistors and capacitors low

Each electrode must carry at least 1 pF to VSS, as its pad does. With less, the
bleed switch of the anode's adapter exceeds 1.98 V at the start of PH_A at
ff_hot: the falling anode gate drags the floating electrode below ground
through the Miller capacitor. The testbenches drive CLK and every logic input
through 100 ohm with 2 ns edges synchronous with CLK, place 1 pF on each
electrode and feed IREF from an ideal 5 uA source. The main pulse (pulse_hi)
runs 248 uA (RANGE 1, CODE 31) into 2.5 nF with a passive balancing phase. The
low-range pulse (pulse_lo) runs 63 uA into 40 kohm in series with 2.5 nF with
an active balancing phase, and settle_code1 runs PH_A alone at 1 uA (RANGE 0,
CODE 1) into the same load. All three use trim code 16.

4. Operation
============

4.1 States
----------

STATE[3:0] is sampled on the rising edge of CLK and accepted after two equal
samples. The states are listed in the following table. Every other code is
taken as REST.

.. list-table::
   :header-rows: 1
   :widths: 8 18 24 24 26

   * - Code
     - State
     - E0
     - E1
     - DAC
   * - 0
     - RESET
     - grounded
     - grounded
     - off
   * - 1
     - REST
     - grounded
     - grounded
     - off
   * - 2
     - ARM
     - grounded
     - grounded
     - biased, output open
   * - 3
     - GAP
     - floating
     - floating
     - biased, output open
   * - 4
     - PH_A
     - cathode
     - anode at VSTIM
     - on
   * - 5
     - PH_A_PASSIVE
     - cathode
     - grounded until DROPOUT, then VSTIM
     - on
   * - 6
     - PH_B
     - anode at VSTIM
     - cathode
     - on
   * - 7
     - PH_B_PASSIVE
     - grounded until DROPOUT, then VSTIM
     - cathode
     - on
   * - 8
     - TRIM_LO
     - grounded
     - grounded
     - code 63, RANGE 0, into TEST
   * - 9
     - TRIM_HI
     - grounded
     - grounded
     - code 63, RANGE 1, into TEST
   * - 10
     - HOLD_E0
     - grounded
     - floating
     - off
   * - 11
     - HOLD_E1
     - floating
     - grounded
     - off

4.2 Pulse
---------

A pulse is REST, ARM for 2 us, the leading phase for 20 us, GAP for 10 us, the
balancing phase for 20 us, HOLD of the last cathode for 3 us and REST. The
balancing phase is active (PH_A or PH_B) when the balancing current's drop
across the electrode's access resistance exceeds the voltage left on its
capacitance, and passive otherwise. In a passive phase the electrode first
returns the charge through the grounded anode. When the DAC nears dropout
(IBUS below V_DO, two consecutive decisions), the anode pfet turns on while the
current-limited ground path still holds the electrode, and 10 clocks later the
ground path lets go and the electrode rises at about 1 to 2 V/us.

At a phase start the DAC's output switch closes only once the cathode's select
switch is on, 3 to 6 ns after it (hv_nonov at the crossings ff_hot_vdd_low and
ss_cold_vstim_high, schematic), so IBUS, which floats outside the phases,
meets the blocking stack's bottom node before the DAC sinks from it.

DROPOUT is cleared on entering a phase and ignored for its first 1.5 us (active)
or 0.5 us (passive). The comparator decides on the rising edge of CLK and the
logic takes the decision on the falling edge. The comparator is clocked in the
four phase states only, so it is idle in ARM and GAP.

4.3 Divider restore
-------------------

The stack dividers are restored whenever REST or RESET has held for 136 clocks
(10 us) since the last other state or since RST_N. That dwell lets the
current-limited ground paths discharge a load charged by one 20 us phase at
504 uA before the gates return to V_ON (1.03 mA at ss_cold, and the anode
electrode of an aborted 504 uA pulse at 0.09 V at the restore, stress run at
ss_cold). READY rises one clock after the first restore since RST_N, and until
then ARM, GAP, the phases and the HOLD states are decoded as REST. At 70 C in the fast corner the floating
gate nodes of a blocking stack drift by up to 6.9 V/s, and the top device
reaches 1.98 V after 0.22 s (make leakage, schematic adapter). A REST of at
least 10 us must therefore come at least every 0.2 s.

4.4 Trim
--------

The full-scale current of each range is trimmed at production test. The DAC
sinks its full scale (code 63) from TEST, which a bench resistor (14.3 kohm in
the low range, 1.79 kohm in the high range) feeds from 1.5 V, and the
comparator compares TEST with VTRIM (0.6 V). In TRIM_LO or TRIM_HI the logic
runs a successive approximation over the 5-bit trim code, MSB first, with one
decision every 64 clocks, and raises TRIM_DONE after 320 clocks. The comparator
is clocked only in the last six clocks of each trial, so TEST settles without
its kickback. With RANGE set to the range searched, TRIM_Q then shows the code
found, which the SoC stores and applies on TRIM_LO or TRIM_HI. Outside the trim
states the DAC always takes its trim from those pins, so a power cycle loses no
trim. One trim step is 0.95 to 0.97% of full scale (model block run at tt), and
code 16 is nominal. The trim rows of section 5 (trim_lo, trim_hi and
trim_channel) are each taken with the search run at that same corner. A code
found at one temperature and supply leaves a larger error at the others.

4.5 Clock and inputs
--------------------

CLK is buffered inside the channel by a kit clock buffer. The channel was
simulated with CLK and input edges of 2 ns through 100 ohm, and the logic was
timed by the OpenROAD flow with a 2 ns input transition, which exceeds the
1.5 ns max_transition of the standard-cell library. The SoC should drive the
logic pins with edges of 1.5 ns or less. The SoC must keep CLK running while a
phase is selected.

5. Characteristics
==================

The table below holds every row of the specification and the rows of the
project's own cases (stress_start, stress_passive, trim_channel, settle_code1
and the adapter's hva_stress_lv), each as the worst value at each corner of the
whole sign-off run named in its first line. The whole-channel testbenches
(pulse_hi, pulse_lo, settle_code1, compliance, stress, stress_start,
stress_passive, trim_channel and the transistor pulse of the model) simulate
the extracted adapter and every other block as its schematic, with the logic
co-simulated from its RTL behind kit cells. The block testbenches (trim, dnl,
booster) simulate schematics, the logic rows come from Icarus and the OpenROAD
flow, hva_stress_lv comes from the extracted adapter alone, and model_agreement
compares the model with the transistors. A row marked open is listed in
signoff/pending.

.. include:: results_table.rst

The model's records over 1,000 dies in each range are listed in the following
table (make model-records at commit 67ef225, model with parameters from block
runs at each corner and the unit spread of 30 mismatch samples of separate
unit devices at tt, schematic).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst DNL, low range, median / 99% / largest (LSB)
     - 0.18 / 0.49 / 0.64
     - 0.19 / 0.50 / 0.68
     - 0.18 / 0.48 / 0.63
   * - worst DNL, high range, median / 99% / largest (LSB)
     - 0.10 / 0.26 / 0.35
     - 0.12 / 0.30 / 0.39
     - 0.10 / 0.27 / 0.33
   * - worst INL at 99%, low / high range (LSB)
     - 0.28 / 0.16
     - 0.30 / 0.17
     - 0.28 / 0.16
   * - untrimmed full-scale error at 99%, low / high range
     - 4.1 / 6.9%
     - 7.9 / 6.7%
     - 7.4 / 8.1%
   * - trimmed full-scale error at 99%, low / high range
     - 1.50 / 1.43%
     - 1.55 / 1.44%
     - 1.46 / 1.39%
   * - trim yield within 4%, both ranges
     - 100%
     - 100%
     - 100%

The unit spread behind these records is 2.37% (low range) and 1.30% (high
range) of one unit. The comparator offset in the trim yield is the 3 mV budget
of yb_cmp, not a measured value. The model estimates the current noise of the
DAC output at code 31 from .noise as 220 nA rms from 50 kHz to 100 MHz, about
2.4 pC of charge spread in a 20 us phase (model bench at tt, whole sign-off). This is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

6. Curves
=========

The main pulses at the typical corner are shown below (I_load, extracted
adapter). The run is named in the figure list of section 8.

.. image:: pulse_curves.png

The spread of DNL and INL over the model's 1,000 dies at tt is shown below
as three standard deviations at each code.

.. image:: linearity.png

The full-scale current of the high range against the IBUS voltage is shown
below (dac_headroom, schematic). The electrode swing is VSTIM less the anode
pfet, stack and select drops and IBUS, so a 5 V swing at VSTIM 6 V leaves IBUS
near 0.7 V, well above the 1% point (0.29 to 0.33 V).

.. image:: headroom.png

The supply current beyond the stimulus in each state of pulse_hi at tt is
shown below. VDD carries the bias, booster, comparator, logic and adapter
bias, and VSTIM the clamp and the anode hold-off.

.. image:: supply_states.png

The adapter's layout is shown below: the four stack devices, each in its own
deep n-well, and the MIM divider, grouped in rows, with its dummies tied to
VSS.

.. image:: hva_layout.png

7. Limitations
==============

- A stopped CLK holds the last state, including an active phase, and the anode
  then charges the load without limit.
- The dividers float between restores and must be restored at least every
  0.2 s (section 4.3).
- settle_hi is not met. In the passive handover the cathode's node
  capacitance (about 2.3 pF) moves with the electrode, and its charge passes
  through the load, so I_load stands about 2% high while the anode electrode
  rises (16.46, 16.32 and 16.44 us at tt, ss_cold and ff_hot). The charge stays
  within the charge-balance row.
- At ff_hot, where VDD is 1.89 V, the edges of the logic outputs, of the
  comparator's clock and of the DAC switch's hold-off bring some 1.8 V devices
  within about 25 mV of the 1.98 V limit of stress_lv and stress_passive.
- The deep-n-well diodes of the stack devices (pw2dn and ps2dn) are not in the
  simulated netlist, because the kit's pw2dn card stops ngspice's operating
  point and Magic does not extract them.
- The divider units are grouped in rows, not placed common-centroid, and each
  stack device has one tap strip rather than a ring.
- The cascode gate of the DAC is not held while the DAC is biased with its
  output open (ARM and GAP), so each phase start loses a charge that depends
  on the time spent there (about 42 pC at PH_A in pulse_hi at tt, model block run).

8. Sources of the figures
=========================

The figures of section 5 and the curves of section 6 come from the runs named
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Run
   * - table of rows
     - named in the table's first line
   * - pulse_curves.png, supply_states.png
     - scripts/plot_datasheet.py from the pulse_hi and pulse_lo data of that
       same run at tt
   * - linearity.png
     - scripts/plot_datasheet.py from make model-records at commit 67ef225
   * - headroom.png
     - scripts/plot_datasheet.py from benches/dac_headroom.sp at the three
       corners (signoff sim with the channel's library at commit 67ef225,
       schematic)
   * - hva_layout.png
     - make doc/hva_layout.png
