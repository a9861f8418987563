.. ------------------------------------------------------------------------------
.. design_notes.rst  failures met while building the channel
.. ------------------------------------------------------------------------------

=======================
yelbridge design notes
=======================

1. Failures and fixes
=====================

Each failure below was met in a simulation of the first-cut channel. The run
that showed it is named, with its corner.

1.1 Reference left floating
---------------------------

The first channel run (analog blocks driven by ideal enables, tt) delivered no
current. The IREF pin of yb_bias was a port of its own and never reached the
reference diode, so every mirror gate floated. The diode now sits on the IREF
pin, and the nets of the channel that need the nfet bias take IREF directly.

1.2 Mirror ratios off by a factor of 1.8
----------------------------------------

The next run delivered 444 uA at CODE 31 of the high range instead of 248 uA.
The trim legs were 0.42 um pfets mirrored from a 21 um diode, and at that width
a pfet carries about three times the current density of a wide one. Every
mirror in yb_bias is now built from copies of one device, so width effects
cancel. An operating point at tt then gave 1.006 uA and 8.03 uA a unit.

1.3 Full-scale mismatch beyond the trim range
---------------------------------------------

The dnl bench with mismatch (tt, 30 samples) showed a full-scale sigma of about
15% in both ranges, more than the trim range of -16% to +15%. The reference
chain used single devices of 0.84 um2 and copies made with m, which share one
mismatch draw. The nfet reference is now 10/16 um with 2/16 um copies and the
pfet reference 4/8 um with whole copies, all at least 32 um2. Three samples at
tt then spread the low-range full scale from 62.5 to 64.5 uA.

1.4 Trim switches off at ss_cold
--------------------------------

The trim command at ss_cold found the same full scale at codes 16 and 31. The
trim legs reached the reference node through nfet switches whose sources sat
at 1.13 V, so with 1.71 V on the gate and body effect they never turned on. The
switches are now pfets driven by local inverters, and the range enables the
same. An operating point of yb_bias gives -16% at code 0 and +15% at code 31 at
all three corners.

1.5 No model bin for the comparator input switches
--------------------------------------------------

Every bench holding yb_cmp failed at ss_cold with "could not find a valid
modelname". The kit has no ss bin for nfet_01v8 at W = 0.42 um and L = 20 um.
The switches became 0.5/20 um; the IBUS and V_DO switches are now lvt 0.5/10
um (section 11).

1.6 Deep-n-well diode card stalls the transient
-----------------------------------------------

The first yb_hva transient (tt, VDD ramp with the electrode held at 0 V)
stopped with "timestep too small" at 60 to 75 ns. Removing one kit device group
at a time showed that a single sky130_fd_pr__model__parasitic__diode_pw2dn
between a stack source and its drain is enough. A copy of the card with its
series resistance or its knee current set to zero runs, so the stall comes from
the card (rs of 0.9 pOhm per unit area with a knee current that scales with the
area) as soon as the p-well approaches forward bias. The whole-channel pulse_hi
run at tt then stopped the same way at 36.13 us, at the start of PH_B_PASSIVE,
on a stack node. The ps2dn card has the same series resistance and knee, and
the grounded electrode that carries the balancing current takes the stack's deep
n-wells slightly below ground. Neither card is used in the stack until this is
resolved, and the omission is listed in ``signoff/pending``.

1.7 Grounded electrode below ground
-----------------------------------

In the analog-only run with ideal enables (tt), E0 sat at -0.23 V through
PH_B_PASSIVE, because the balancing current of 248 uA leaves ground through the
2.2 um ground device and the stack. At 504 uA the bottom device would have
approached 2 V. The ground device is now 6 um wide, which gave -0.09 V in the
same run.

1.8 Bleed current drained the floating electrodes
-------------------------------------------------

In a channel run with ideal enables (tt, pulse_hi sequence) both electrodes fell
by 3.4 V during GAP. The 1 uA bleed of each blocking stack pulled the floating
pair down, and in HOLD_E1 the bleed of the floating anode would have drawn 1 uA
through the load for 3 us (3 pC). The bleed now runs only while its own anode
is on, which is the only time a blocking stack sees its electrode rise.

1.9 Handover step in the load current
-------------------------------------

With the handover timed by ideal enables (tt), I_load stood 5.7 uA (2.4%) above
its settled value while the anode electrode rose at 2 V/us, which alone would
put settle_us near 18 us. The cathode node carries about 2.85 pF (pad, stack,
divider, the off anode pfet and its Miller capacitor), and it is charged through
the load. The Miller capacitor is now 0.5 pF with a 0.87 uA pull-down, which
slows the rise to about 1.2 V/us, and the hold-off pull-up is six long devices
in series so that it takes less of that current.

1.10 Simulation time of the whole channel
-----------------------------------------

A plain pulse_hi run at tt with ngspice's default solver did not finish within
the 60 minutes that its bench allows. Loading the mapped logic's 1256
transistors costs about three times as much as the analog blocks alone (an
analog-only run took 4.2 s of CPU per simulated us with KLU). KLU halves the
time of a whole-channel transient and is set for every bench. The CODE and RANGE
registers were dropped from yb_ctrl, which takes the logic from 23 to 16
flip-flops, because both inputs are static while a pulse runs.

2. Missed limits
================

Each limit below was missed in the first whole sign-off run of the channel
(``signoff run signoff/yelbridge.toml`` in a clean clone, schematic netlists,
logic as the kit's transistors). That run is the first recorded attempt at
each of them. Its figures are listed in ``signoff/pending`` and in the README.

2.1 pulse_hi balancing phase
----------------------------

At tt, PH_B_PASSIVE held 246.3 uA until about 48.5 us. From there to the end of
the phase the load current shows spikes of up to 900 uA (pulse_hi plot of that run)
instead of one smooth handover, and between them it stands near 249.3 uA. The
spikes pull the phase mean down by 6 uA, which leaves the settled part 3.7%
away from it (settle_us 19.5 us) and loses about 140 pC of the phase charge
(charge_mismatch_pct 2.55%). The sequence of DROPOUT, anode enable and ground
release around 48.5 us has not been examined yet. At ss_cold the balancing phase carried 600 pC more
than PH_A (12.9%), and at ff_hot PH_A itself delivered only 191 uA
(amp_error_pct 23%) although the compliance bench delivered 522 uA at the same
corner. The handover and the ff_hot pulse are the next work.

2.2 pulse_lo settling
---------------------

Both phases of pulse_lo balance within 0.75% at every corner, but each phase
start overshoots (113 uA at 0.4 us into PH_A at tt) while the fast anode slew
charges the cathode node through the load, and the current takes 2.4 to 4.3 us
to come within 2%. A slower fast slew or a smaller cathode node is the next
attempt.

2.3 Device stress
-----------------

stress reported 6.2 V (tt) and 7.0 V (ff_hot) across the drain and source of
the anode's 1.8 V slew sink and -2 to -4 V on the internal nodes of the
trim-leg stacks (ss_cold),
each for a few nanoseconds at a state change, while the sampled waveforms
around them stay inside the rails. These nodes have almost no capacitance of
their own. The drain-source figure of the 5 V devices (7.7 V at most) meets its
limit. Their gate-source figure reached 5.52 V at ff_hot on a divider reset
switch at 3.2 us, while VDD was still ramping: the reset gate rises to VSTIM less
two diode drops before V_ON has come up. A third diode in that pull-up is the
next attempt.

2.4 Low-range trim at tt
------------------------

The search at tt settled on trim code 11 (4.75% low) although code 16 is within
0.15%. The comparator reaches TEST and VTRIM through the same long-channel
switches that isolate it from IBUS, and its kickback flowing through them adds
an offset of the order of 40 mV. TEST and VTRIM need no isolation, so short
switches on that side are the next attempt.

3. Failures of the second round
===============================

Each failure below was met while the first channel was repaired. Runs named
``signoff sim`` used the schematic of every block unless they say that the
adapter was extracted.

3.1 Logic upset by the testbench clock edges
--------------------------------------------

The first channel simulated the mapped logic as the kit's transistors, without
a clock tree, and its flops raced at the 2 ns CLK edges of the testbenches (the
review of the first landing traced the ff_hot PH_A outages to it). The logic is
now co-simulated from rtl/yb_ctrl.sv through d_cosim and Icarus. Every input
passes a kit buf_1 and every output leaves through a kit buf_1 or inv_1, and a
kit clkbuf_4 inside yb_channel drives the comparator and the logic. With the
first-cut analog blocks and the old logic, pulse_hi at tt gave 246.65 uA in
PH_A and 280.0 uA in PH_B_PASSIVE (charge mismatch 14.0%), because the clean
logic now released the ground 0.3 us after the anode turned on and the anode
electrode floated (the handover fault described below). The transistor logic
and its SPICE writer were removed.

3.2 Whole-channel run time
--------------------------

pulse_hi at tt with the co-simulated logic cost 1,270 s of CPU for the 59.5 us
testbench and 1,290 s for the 66.8 us testbench with the 10 us restore dwell,
with ngspice's default tolerances. A 4 us window of REST showed 23 timepoints a CLK
cycle, set by the breakpoints of the clock source, and 7.2 Newton iterations a
timepoint. With ``reltol=2e-3 vntol=1e-5`` the same pulse_hi run cost 770 s,
and its figures moved by less than the limits can resolve: amp_error_pct 0.5435
against 0.5439, charge_mismatch_pct 0.7786 against 0.7650, settle_us 15.677 in
both and overhead_ua 32.44 against 32.55 (schematic, first-cut analog blocks
with the new logic). Every testbench now runs with these tolerances.

3.3 Corner supply overridden in the stress command
--------------------------------------------------

The stress command placed its body deck after the corner's header, and the
body's own ``.param vdd=1.8`` came last, so the stress runs of the first
sign-off simulated VDD 1.8 V at every corner (the models and temperature were
the corner's). The command now drops the body's defaults of every parameter
that the header sets, and the compliance command does the same.

A clock source without breakpoints (a tanh of a sine with 1.6 ns edges) and a
largest step of 8 ns cost 590 s on the same circuit but broke it: PH_B_PASSIVE
read 342 uA and the charge mismatch 33%, against 247 uA and 0.76% with the
trapezoid source (pulse_hi, tt). The trapezoid source stays.

The drawn adapter, the hold-off and the separate trim copies then raised the
cost of a 4 us window of REST from 28 s to 65 s (5,499 circuit equations
against 3,318). A development run brought it back to 36 s with three changes:
the extracted adapter is simulated with the parallel fingers of each device
joined (109 devices become 14, by layout/merge_fingers.py), device bypass, and
the binary trim weights of yb_bias made as copies with m again (252 devices
become 97). The first and last went into the sign-off. Device bypass never did,
and it moves the figures (section 7.1). The
trim weights need no matching of their own, because a step is 1% of full scale
and the search settles on whatever the steps are.

3.4 Co-simulation against trtol=1
---------------------------------

XSPICE forces trtol to 1 for its devices unless xtrtol is set. pulse_hi at tt
with the forced trtol=1 cost 1,650 s of CPU against 770 s with xtrtol=3, and
gave amp_error_pct 0.5431 against 0.5439, charge_mismatch_pct 0.7762 against
0.7650, settle_us 15.603 against 15.677 and overhead_ua 32.41 against 32.55
(schematic, first-cut analog blocks, relaxed reltol in both). xtrtol=3 is kept.

3.5 Adapter divider (R24)
-------------------------

With equal 0.49 pF units the gate steps were 1.67, 1.81 and 1.95 V from the
top, and M1 reached 2.05 V drain to source at select-on (hva testbench, tt,
schematic). Units of 0.25 pF at 6:7:8:9 overshot to 1.90, 1.81 and 1.73 V,
with M3 at 1.99 V. Units of 0.125 pF at 9:14:15:16 gave 1.83 to 1.94 V on the
schematic, but the extracted layout then missed at ss_cold with 2.04 V on M4
at select-on, because the drawn divider's parasitics pulled the gates down. A
tenth electrode-side unit brought it to 1.88 V. The extracted adapter alone now
reads lv_vmax_v 1.852, 1.884 and 1.936 V at tt, ss_cold and ff_hot at VSTIM 7 V
(``signoff run signoff/hva.toml``).

3.6 V_ON and the IBUS ceiling
-----------------------------

With a 3.5 uA sink and a 50 um diode, V_ON rose by 0.27 V as the electrode rose
7.5 V in 0.7 us (hva testbench, tt, schematic). A 7 uA sink, a 200/0.5 lvt
diode and four 20/20 decoupling devices hold the move to 0.053 V, with V_ON at
1.267 V at ss_cold and 1.557 V at ff_hot. The IBUS ceiling at 504 uA and
ss_cold was 0.539 V with M1 at 160 um (schematic), 0.546 V extracted with M1 at
200 um, and is 0.555 V with M1 at 240 um.

3.7 Ground device
-----------------

At 3/0.5 the ground device limited at 0.53 to 0.69 mA. At 4/0.5 a 504 uA
passive current left the electrode at -0.26 V. At 5/0.5 it limits at 0.90 to
1.16 mA and leaves -0.21 V (hva testbench, extracted).

3.8 Deep-n-well diodes
----------------------

With the kit's pw2dn and ps2dn cards on the stack and the V_ON diode, the first
hva run stopped with "timestep too small" at 0.53 ns (tt, schematic). A single
pw2dn reverse-biased at 7 V on a node fed through 1 Mohm fails the transient
operating point, runs with its series resistance set to zero in a local copy,
and still fails with ik = 0 or without ikr. Tying the deep n-wells to VSTIM
therefore does not avoid the stall. Magic does not extract these diodes either,
so a schematic that LVS must match cannot carry them. They are left out, and
the hva testbench prints the top p-well instead, which stays at least 0.58 V
below VSTIM (6.42 V at ff_hot, extracted).

3.9 A short that still simulated
--------------------------------

Widening M1 moved the stack's BOT route onto a reset switch's V_ON terminal,
which merged V_ON and BOT. ``signoff extract`` still wrote that netlist and the
corner runs simulated it (V_ON at 1.04 V). Figures are read only after LVS has
matched. The lower row was moved right.

3.10 Hold-off without VDD (R22)
-------------------------------

With VDD absent the anode's Miller capacitor held AG near the electrode while
VSTIM rose, so both anodes conducted. Floating electrodes rose to 6.15 V (tt),
6.09 V (ss_cold) and 6.38 V (ff_hot), RG rose to 5.8 to 6.0 V because RDIV_N is
0 without VDD, a 1.8 V device saw 6.4 V and a reset switch 6.0 V of Vgs
(hv_holdoff, schematic, before the change). The hold-off is now active. In the
anode and in the clamp, a bias sits two nfet thresholds above VSS. In the anode
the NOR of ON and ON_N, supplied from that bias, is high only while VDD is
absent. It pulls the gate of a pull-up on AG two diodes under VSTIM and sets the
level shifter to anode-off. In the clamp, devices with their sources on VDD hold
RG and VSTIM_LO down only while VDD is absent. With VSTIM ramping from 0 to 7 V
in 2 us, or held at 7 V for 20 us with each latch started anode-on, the largest
anode current was 18.4 uA, the highest floating electrode 2.15 V (Miller
coupling only), RG stayed under 0.1 V and the worst Vgs was 4.22 V (hv_holdoff,
three corners, schematic).

A first hold-off released the pull-up while the latch was still anode-on, and
the anode conducted 71 to 93 uA as VDD came up (tt). Setting the latch while VDD
is absent removed this. The clamp's single diode-connected leak drew 4 to 9 uA
from VSTIM with VDD up, against its 5 uA budget. Three stacked diodes replaced
it (5.3 uA idle), and the weaker leak then let the decoupling capacitor lift
VSTIM_LO to 6.4 V in a fast ramp. A 0.42/1 pull-down that conducts only without
VDD holds it, at the cost of 29 to 38 uA from VSTIM while VDD is absent.

3.11 Passive handover (R19)
---------------------------

With the ground released 4 clocks after the anode switch, the anode pfet was
not yet conducting, E0 fell to -0.63 V (tt) and -0.78 V (ss_cold), and the load
current left its band by up to 585% (hv_handover, schematic). FAST for one clock
let AG fall 1.3 V, the anode sent about 1.6 mA into the ground, and E0 jumped
0.5 V when the ground let go. A ground gate held at 0.55 to 0.75 V let E0 dip
to -0.28 to -0.41 V. The adopted scheme lowers the ground device's gate slowly
(a 0.5/20 nfet discharging 2.5 pF over about 1.5 us) whenever G falls while the
anode is already on, and releases G 8 clocks after A. E0 then stayed above
-0.114 V, rose at up to 1.96 V/us, and the load current filtered over 20 ns
stayed within 1.5% of 248 uA at tt, ss_cold and ff_hot (hv_handover,
schematic). Three 0.42/20 devices in series as the slow pull-down stopped the
ss_cold operating point, and a pull-down split by a series switch left a node
0.2 V below ground for 170 ns, so a single device driven by a NOR of the delayed
G and AD is used.

3.12 DAC phase start (R20)
--------------------------

The DAC current at a phase start peaked at 474 uA at CODE 31 and settled to 2%
in 1.15 us (high range) and 2.61 us (low range) at tt (dac_step, first-cut
cells). The selected units released channel charge as their drains rose from 0
to V_REG, lifting VB_HI by about 40 mV and VB_LO by about 100 mV, and at ARM
the enabled range's leg fell from VDD and kicked VPT, which left a 1 to 2% tail
of several microseconds. The units now have a quarter of the gate area at the
same W/L (0.5/4 low, 2/2 high), the high-range diode is half a unit, and every
leg is steered rather than opened. The DAC settles in 0.16 us (high) and 0.22
to 0.29 us (low) at tt, ss_cold and ff_hot (dac_step, schematic). The first
mirror change gave 529 uA at code 16 in the high range, because the narrower
diode runs stronger, and the diode widths were set to 1.05 um and 0.49 um
(502 uA and 62.7 uA at tt).

3.13 Dropout threshold (R25)
----------------------------

V_DO was a diode on a 1 uA copy and read 0.571 V at ss_cold, at the IBUS
ceiling. It is now a copy of the V_REG follower whose gate is raised by 5 uA
through 24 kohm of res_high_po, 0.10 to 0.12 V above V_REG: 0.410, 0.402 and
0.424 V at tt, ss_cold and ff_hot. The full-scale current falls by 1% at IBUS
0.304, 0.290 and 0.328 V (dac_headroom, schematic).

3.14 Trim (R26)
---------------

The trim_lo miss at tt came from the floating trim legs, not from the source
impedance at TEST. A deselected stack charged to VDD, and closing its switch
dumped that charge onto VB_LO, so the trial at code 12, about 4% low, read too
high. With steered legs the comparator inputs show the DC difference of TEST
and VTRIM within 0.2 mV in both ranges, and no impedance matching was added.
After trim the errors are 0.43 and 0.44% at tt, 0.50 and 0.99% at ss_cold, and
0.09 and 0.82% at ff_hot (trim, schematic). These are the second attempt at
trim_lo, and the row is met.

3.15 Nfet bias shifted by the V_DO resistor
-------------------------------------------

The new V_DO put 24 kohm between the IREF pin and the reference diode, and the
adapters, anodes and clamp still took their nfet bias from the IREF pin, 0.12 V
above the diode. In the first whole-channel run with the new blocks (pulse_hi,
tt, extracted adapter) the adapters drew 16 uA each instead of 8 uA, the
handover slewed at about 2.6 V/us instead of 1.4 V/us, and the cathode node
charge pushed I_load 2.8% above its final value for 2.3 us (settle_us 17.8).
yb_bias now has a port VBN on the diode itself, which feeds every nfet bias of
the channel.

3.16 Clamp current from VDD
---------------------------

The clamp's hold-down devices had their sources on VDD so that they conducted
only without VDD. With VDD up and RG held low by RDIV_N, the RG device conducted
from VDD into RG and drew 14 uA (operating point, tt). Both hold-down devices
are now gated by an inverter of VDD supplied from the clamp's own bias, and the
clamp draws nothing from VDD (operating point, tt). The hold-off figures did not
move (hv_holdoff at three corners: anode current 16.4, 18.9 and 9.95 uA, RG
under 0.093 V without VDD).

3.17 On-delay stages of yb_nonov
--------------------------------

With L = 2 um delay stages, 2 ns input edges kicked the stage outputs 0.2 to
0.3 V past a rail through the large gate-to-drain charge of the long channels,
which put 2.09 V (tt) and 2.15 V (ff_hot) on a stage device for about 1.5 ns
(hv_nonov, schematic). Short-channel stages starved by long devices on the rail
side lost their delay (0.12 ns at tt), because the starving devices' internal
nodes shared charge with the outputs. Starving devices on the output side made
the delays too long (6.0 to 16.8 ns) and pushed an output to 2.24 V at ff_hot.
The delay is now a kit res_xhigh_po_0p35 into a MIM cap between short-channel
inverters (about 140 kohm and 45 fF), and each NAND has its input-gated nfet at
the bottom of the stack, which removed a node left at -0.13 V for 200 ns. Every
yb_nonov device stays at or below 1.916 V with 2 ns input edges and 1.958 V with
buf_1 edges, and the dead time is 2.27 to 9.68 ns over the corners (hv_nonov and
hv_nonov_fast, schematic).

3.18 Anode turn-on glitch
-------------------------

When AD rose, the anode's switch dumped the charge of its cascode node into the
slow sink's drain, AG dipped by 42 mV and I_load showed a 1 ns step of 6.2% at tt
and 13.9% at ff_hot (hv_handover, schematic). A 0.42/0.5 device now holds the
sink's drain near its working level while the anode is off, and AD rises
through a kit resistor in its pull-up path only. The resistor first sat in the
whole driver, and at ff_hot a discharging electrode then kicked AD to -0.19 V.
With 105 kohm of res_high_po the step is 1.32, 1.06 and 1.75% at tt, ss_cold and
ff_hot without a filter (hv_handover, schematic). At 45 kohm of res_high_po it
was 2.4% at ff_hot, where the resistor's temperature coefficient makes it
smaller than the res_xhigh_po part it replaced.

3.19 Booster tail off
---------------------

The booster's tail nodes floated while it was off and swung below ground at
the ARM entry, where the stress scan read 3.02 V across the tail devices
(stress, tt). An nfet now holds the tail node low while the booster is off.

3.20 res_xhigh_po at a crossing
-------------------------------

The first RC delays of yb_nonov used res_xhigh_po_0p35. At the crossing of the
slow corner with low resistance (ss, 0 C, 1.71 V, res and cap low) ngspice
stopped with "2.8587e+292, 2 out of range for ^" in hv_nonov_fast. The same
resistances in res_high_po_0p35 (134 um for the delays) run at every corner and
crossing, with dead times of 3.48 to 6.99 ns at tt, 4.78 to 9.47 ns at ss_cold
and 2.51 to 5.30 ns at ff_hot (hv_nonov, schematic).

4. Runs at the crossings of the ranges
======================================

``make crossings`` runs the block testbenches at four crossings of the
specification's ranges (benches/crossings.toml, schematic, adapter as a
schematic). The run recorded here was made at commit f4c9dd8, with yb_nonov's
delays in res_xhigh_po; hv_nonov_fast at the slow crossing with low
resistance was rerun after the change to res_high_po. The crossings are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, VDD
     - VSTIM
     - Passives
   * - ss_cold_vstim_high
     - ss, 0 C, 1.71 V
     - 7.0 V
     - high
   * - ff_hot_vdd_low
     - ff, 70 C, 1.71 V
     - 5.0 V
     - low
   * - ff_hot_passives_high
     - ff, 70 C, 1.89 V
     - 7.0 V
     - high
   * - ss_cold_passives_low
     - ss, 0 C, 1.71 V
     - 5.0 V
     - low

The figures at the four crossings, in the order of the table above, are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - Limit
     - Crossings 1 to 4
   * - dnl_lo_lsb, dnl_hi_lsb (dnl, no mismatch)
     - 0.8 LSB
     - 0.079/0.073, 0.043/0.017, 0.036/0.014, 0.079/0.073
   * - phase_margin_deg (booster)
     - 45 deg
     - 86.6, 87.1, 87.0, 86.6
   * - fs_error_lo_pct, fs_error_hi_pct (trim)
     - 4%
     - 0.50/0.99, 0.64/0.59, 0.09/0.82, 0.50/0.99
   * - V_DO margin over the 1% point (dac_headroom)
     - above 0 V
     - 0.111, 0.091, 0.128, 0.082 V
   * - lv_vmax_v (hva, schematic adapter, VSTIM as listed)
     - 1.98 V
     - 1.845, 1.713, 1.893, 1.713
   * - anode current and RG without VDD (hv_holdoff)
     - none, RG low
     - 18.9 uA/0.082 V, 11.4 uA/0.093 V, 14.8 uA/0.092 V, 16.1 uA/0.083 V
   * - lowest E0 and raw I_load band in the handover (hv_handover)
     - 2% of 248 uA
     - -0.105 V/-0.6 to +1.4%, -0.122 V/-0.8 to +1.7%, -0.112 V/-0.9 to +2.0%,
       -0.120 V/-0.6 to +1.3%
   * - dead time (hv_nonov and hv_nonov_fast)
     - 2 to 10 ns
     - 4.80 to 9.67, 2.20 to 5.30, 4.86 to 8.33, 2.27 to 6.29 ns

Every block kept working at every crossing. The one failure was the ngspice
overflow of res_xhigh_po in hv_nonov_fast at the fourth crossing (design note
3.20), which res_high_po removed. The handover band at ff_hot_passives_high
reached +2.0% with the 45 kohm res_xhigh_po enable resistor, which the 105 kohm
res_high_po part now holds to +1.75% at ff_hot.

``make crossings`` was run again after the changes of section 7. Its trim entry
had lacked yb_logic and the kit cells since the trim search moved into the
logic, so the target failed there, and benches/crossings.toml now lists them.
Every run completed. dnl, booster, hva, hv_holdoff and the lowest E0 of
hv_handover gave the figures of the table above to the digits printed there.
The trim search found codes 20/16, 12/18, 12/17 and 20/16 with errors of
0.50/0.02, 0.64/0.59, 0.09/0.82 and 0.50/0.02%, and the V_DO margin over the 1%
point is now 0.167, 0.138, 0.191 and 0.124 V, since V_DO was raised in the
third round (section 5.2). hv_nonov and hv_nonov_fast ran, and their dead times
were not read again.

``make crossings`` was run again at commit 6aa7ce5, after the device-rating
changes of section 8. Every run completed. In the order of the table above:
dnl 0.075/0.070, 0.044/0.017, 0.036/0.014 and 0.075/0.070 LSB; phase margin
86.0, 86.8, 86.7 and 86.0 deg; the trim search found codes 22/16, 12/17,
11/16 and 22/16 with errors of 0.29/0.88, 0.21/0.79, 0.64/1.01 and 0.29/0.88%;
the V_DO margin over the 1% point is 0.168, 0.138, 0.190 and 0.125 V; hva reads
1.846, 1.716, 1.897 and 1.715 V; hv_holdoff holds RG at 0.08 to 0.09 V and the
electrodes at 0.25 mV or less once VSTIM has settled, with 5.7 to 8.4 uA through
each anode during the ramp; hv_handover's lowest E0 is -0.068, -0.057, -0.048
and -0.118 V with a band of 1.1 to 1.8%. In hv_nonov every off-to-on delay into
a select or an anode lies between 3.1 and 8.0 ns, but the ground enable, which
now rises only to VGR, reached VDD/2 264, 25, 23.5 and 208 ns after the select or
anode turned off. A decoupling capacitor of 7.2 pF on VGR, a 60 um follower and
32 um pull-ups (commit f987085) brought that to 76 ns at ss_cold_vstim_high and
9.4 ns at ff_hot_vdd_low (hv_nonov, rerun at those two crossings only), which
still misses the 10 ns budget of the drivers at the slow crossings. The
electrode then floats for that time at the end of a phase, and it is listed in
``signoff/pending`` as nonov-ground-edge.

5. Attempts at missed limits
============================

The first attempt at each row below is the first whole sign-off (section 2).
The second is the whole sign-off of this round, run by ``.ci/run`` in a clean
clone of commit d47cae8 (adapter extracted, every other block schematic).

5.1 main_function, charge_balance_hi, settle_lo, stress_hv_vgs, trim_lo
-----------------------------------------------------------------------

Met in the second attempt at every corner. PH_A at ff_hot delivers 243.6 uA
(amp_error_pct 1.79%), since the logic no longer loses clocks. The charge
mismatch of pulse_hi is 0.58, 0.76 and 0.51% at tt, ss_cold and ff_hot, and
settle_lo is 0.87, 0.88 and 0.83 us. The largest Vgs of a g5v0d10v5 device in
the stress run is 4.19 V (ss_cold), and trim_lo is at most 1.06% (ff_hot).

5.2 settle_hi
-------------

Second attempt: 16.5, 16.4 and 16.4 us at tt, ss_cold and ff_hot. The current
stays within 0.7% until the handover, about 14.5 us into PH_B_PASSIVE. While the
anode electrode rises, the cathode node rises with it and its charge passes
through the load, so I_load stands 1.3 to 1.6% high, and for about 0.3 us after
the ground lets go it reaches 2.3% (tt) and 2.8% (ff_hot) above its final
value. At ss_cold the DAC current first dips by 4.7% and then overshoots by
4.6% around the ground release. A slower slew (a smaller slow sink in the anode)
and a later ground release at ss_cold are the third attempt.

Third attempt: the handover was moved and slowed in three variants, each run
as pulse_hi at the three corners (signoff sim, extracted adapter, every other
block schematic). V_DO was raised from 0.41 to 0.46 V at tt (0.46 V at ss_cold,
0.47 V at ff_hot, 0.10 V under the IBUS ceiling at ss_cold) by 36 kohm in place
of 24 kohm in yb_bias, so the DAC keeps its current while the ground path still
holds the electrode, and the ground overlap grew from 8 to 10 clocks. The
variants and their settle_us at tt, ss_cold and ff_hot are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - settle_us
     - charge_mismatch_pct
   * - A: slow sink 1.1/16, overlap 10
     - 0.65, 16.54, 15.75
     - 0.70, 1.09, 0.60
   * - B: slow sink 1.5/16, overlap 10
     - 15.97, 0.63, 15.71
     - 0.52, 0.64, 0.45
   * - C: slow sink 1.25/16, overlap 12
     - 0.64, 15.97, 15.68
     - 0.63, 0.76, 0.52

A slower slew keeps the cathode's node current within 2% at tt, but at ss_cold
the anode then conducts too late, the electrode dips when the ground lets go,
and I_load falls by up to 12% (variant A). At ff_hot every variant peaks 2.1 to
2.2% above the final current just after the ground lets go. Variant B is
built, because it gives the lowest charge mismatch at every corner and meets
settle_hi at ss_cold. The row stays open with these figures. The hv_handover
block testbench with an ideal DAC had shown bands of 0.6 to 1.3% for the same
changes, so the excess in the channel comes from the real DAC and the extracted
adapter's node capacitance (the model measures 2.29 pF on the cathode).

After the device-rating changes of section 8 the row reads 16.54, 16.51 and
16.52 us at tt, ss_cold and ff_hot (.ci/run in a clean clone of commit
f987085). It is now missed at ss_cold too, where it was met at 0.63 us. The
ground gate now falls from VGR (1.14 V at ss_cold) rather than from VDD, so the
slow release of yb_nonov reaches the ground device's threshold sooner. That is
the likely cause, which no run of this round has checked. The regulated
handover that the row needs is the next piece of work.

5.3 stress_lv
-------------

Second attempt: 5.53 V (tt) and 5.32 V (ss_cold) on the trim-leg stacks of
yb_bias about 3 us after VDD comes up. VPT settles from near VDD to its working
level over about 10 us, because 1 uA discharges some 15 pF of trim-leg gates,
and while it does, the inner nodes of the long stacks swing to -3.7 V. This was
first put down to the kit's charge model, which is wrong: the terminal charges
of the worst device sum to zero, and tighter tolerances, gear and other model
options gave the same figure. The channel of the adjacent long device takes
its charge from a node of a few femtofarads as it turns on, and only pfet paths,
which stop conducting about a threshold above ground, could refill it (section
8.1 has the fix). A slower VDD ramp (5 us instead of 1 us) gave the same -3.8 V (stress
run cut at 30 us, tt). The booster tail (2.62 V at the ARM entry) and the
comparator input pair (2.29 V) show the same effect. Among devices whose nodes
are driven, the worst is the adapter's ground device: while REST discharges
the load of the aborted 504 uA pulse, E0 sits at -0.42 V for about 7 us and the
ground device holds 2.20 V from drain to gate for 9.6 us (tt). That is the
case listed as hva-ground-vgs in ``signoff/pending``. The third attempt needs a
start-up path that brings VPT to its working level with VDD, and a ground
device whose gate drive or clamp keeps it under 1.98 V when it sources current.

Third attempt: two changes aimed at the trim-leg nodes, each tried on a stress
run cut at 33 us at tt and VSTIM 7 V (signoff sim of the stress command,
extracted adapter). A start-up pull-down on VPT (a 1/1 nfet gated by a 1 pF MIM
from VDD discharged by 0.25 uA) drove VPT low during the VDD ramp, and the
stack nodes then swung further: 9.47 V on xhs3 and xht3b at 20.85 us, so it
was removed. One 0.42/80 (low range) or 0.42/40 (high range) pfet per trim leg
would leave no inner node, but the continuous model set of the sign-off takes
no pfet_01v8 longer than 20 um ("could not find a valid modelname", while the
binned kit library accepts it), so the stacks stay. The row stayed open with
the second attempt's figures until the legs were rebuilt (section 8.1).
With the changes of section 8 the row is met at every corner (section 8.8).

5.4 Load current before the pulse
---------------------------------

The pulse_hi plot of the same run shows about 35 uA through the load when the
divider is restored (about 10.4 us, in RESET) and a tail of about 10 uA until
PH_A starts, although both electrodes are grounded. The charge window opens
0.5 us before PH_A and takes in about 5 pC of it, 0.1% of the phase charge. Its
cause has not been looked into yet.

5.5 Divider leakage record
--------------------------

``make leakage`` runs benches/hva_leak.sp at ff_hot (schematic adapter, VSTIM
7 V): the stack blocks with its electrode at VSTIM and the divider floats for
2 s. The gate nodes drift by -6.55, -6.85 and -4.28 V/s (G4, G3, G2), almost all
of it from the drain junctions of the reset switches (about 7 pA each), and the
top device passes 1.98 V drain to source after 0.222 s and drain to gate after
0.283 s. This sets the longest interval between restores stated in the README.

5.6 Review of the change
------------------------

A reading of the whole change found VBN, the nfet bias that now crosses the
channel to both adapters, both anodes and the clamp, without an estimated wire
load. It now carries 150 fF in yb_channel, which was
not in the sign-off run of the README; a 1 us pulse_hi window at tt ran with it.
The hold-off bias (three pfet diodes from VSTIM over two nfet diodes) is drawn
once in yb_clamp and once in each yb_anode. Sharing the clamp's copy needs a
new port on yb_anode and a new hold-off run, and is left for the next round.

5.7 Sign-off time
-----------------

The whole sign-off of the channel took 50 minutes on 8 cores in the second
round and 47 minutes in the third (``.ci/run`` of commit 58ffa4a, 48 minutes,
337 minutes of CPU), against the 30-minute aim. The model's transistor pulse
(12 to 14 minutes a corner) and the trim search in the logic (13 to 14 minutes
a corner) came in the third round. Section 7 brings the transients down.

6. Logic, trim, model and flow
==============================

6.1 Trim search in the logic
----------------------------

The trim testbench now runs the search in rtl/yb_trim.sv, co-simulated with
yb_ctrl as one image of rtl/yb_logic.sv, on the transistors of yb_bias, yb_dac,
yb_booster and yb_cmp. The command reads the trial codes and decisions before
each of the five decisions, checks that they form a successive approximation,
and then measures the full-scale current at the code found with IBUS held at
0.7 V. At tt it found codes 16 and 16 (0.43% and 0.44%), as the Python search
had (trim, schematic, signoff sim). Three traps were met:

- One image with all 45 outputs in one vector stalled the transient at its
  first step: ivlng carries a vector in one 32-bit word. With the outputs in
  two vectors it ran, but about a hundred times slower than yb_ctrl's 29
  outputs (0.4 us in 5 minutes). The wrapper then passed only the 31 outputs
  that the testbench loads. This slowdown did not recur when the channel took
  the whole logic in two vectors of 30 and 16 bits (section 10).
- Two ivlng images in one ngspice do not work: the second stops with "This VVP
  simulation has already run and can not be reused".
- The search takes 330 clocks a range at trtol=1, so the trim testbench costs
  13 to 14 minutes a corner in the whole sign-off against 2 minutes for the
  Python search of 15-clock trials.

6.2 Logic testbench
-------------------

tests/logic_tb.sv drives yb_logic against a model of the analog side in
Verilog. The DAC full scale is I_FS = I_ideal (1 + e) (1 + 0.0097 (trim - 16)),
TEST is 1.5 V - I R_T, and the comparator decides on the rising clock edge.
With e = -0.077 in the low range and +0.065 in the high range the search must
land on codes 24 and 9, change its trial exactly every 64 clocks and raise
TRIM_DONE at clock 321. It made 2,238 checks with no failure, and the reset
test found no unknown output bit in 832 samples (Icarus). A first cut let one
mutation through, a restarted search that kept its old done flag, because
every search it interrupted had passed its first decision. A search left within
its first 64 clocks after a completed one now catches it. The planted logic
fault inverts the sense of the trim decision and was caught with 872 failures.

6.3 OpenROAD flow
-----------------

scripts/logic_flow.py runs the stock flow on yb_logic for sky130hd with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, which
bracket the channel's range, a 5% derate (early 0.95, late 1.05) and a 2 ns
input transition. It gave 13.76 ns of setup slack (slow, DROP into the
falling-edge register), 0.12 ns of hold slack (fast) and no routing violation,
in about 5 minutes on 2 cores. The traps were these:

- With the default 1 um core margin, 11 met3 spacing violations were left next
  to the last met4 strap's via stack, and detailed routing still exited 0. A
  4 um margin removed them, and the script counts violations from the routing
  DRC report and checks them against the router's own count.
- The flow takes ABC's clock period from the first SDC line that holds the
  period option, comments included, and a comment gave it a word without any
  error. The comment was reworded, and the script fails when the period it
  took is not a number.
- The removal check of the DROP register against RST_N missed by 0.18 ns at
  the fast corner, because RST_N is released on that register's own falling
  edge. One delay cell fixed it.

6.4 Model
---------

yelbridge/model.py takes its parameters from three block runs at the corner
(benches/model_dac.sp, model_phase.sp and model_noise.sp, about 2 minutes of
CPU) and predicts the two phase charges of pulse_hi. Against the transistor
pulse of the same run it was within 0.83, 1.32 and 0.76% at tt, ss_cold and
ff_hot (model bench, whole sign-off of commit 58ffa4a). The failures met while
building it were these:

- The noise deck stopped with "ac input not found", because IREF had no AC
  value.
- The first handover ramp of the phase deck lifted the cathode to VSTIM plus
  the load voltage, which forward-biased the anode pfet's drain and drew 31 mA.
  The ramp now ends at VSTIM.
- The first phase deck raised the cathode in 0.7 us, while the channel's anode
  rises 6 V in about 0.35 us with its fast slew. The cathode now follows a real
  anode switched on with the 14-clock fast slew.
- signoff sim keeps only the last corner under one output folder, so the model
  records give each corner its own folder.

The largest model error is the phase-start charge, which depends on where the
DAC's cascode gate has drifted in ARM and GAP (review finding F1).

6.5 Second circuit fault
------------------------

tests/faults/dac_low_bit3_unit_width.patch draws the eight units of the low
range's bit 3 at 0.6 um. The model's unit current of that bit moves from 0.99
to 1.18 uA (model block runs at tt, schematic), and dnl_lo reads 1.34 to
1.85 LSB over the 30 samples, so the fault is caught by dnl_lo (fault run of a
private configuration, 576 s on 2 cores). With each bit one instance (section
7.4) the patch widens that instance, and dnl_lo reads 1.39 to 1.84 LSB (fault
run of a private configuration). The other circuit fault now wires the
instance of bit 4 of the high range to the bit 5 drain, and dnl_hi reads 31.7
to 32.0 LSB.

6.6 Floating dummy capacitors
-----------------------------

The hv_handover block testbench stopped its operating point with "singular
matrix: check node xhva0.net_95_86_51_m3" once it took the extracted adapter
(signoff sim at tt), and the whole-channel logs show the same node before
ngspice's transient fallback. Each of the adapter's 44 dummy MIM units has its
plates joined and tied to nothing, so every dummy is a floating net in the
extraction. The block testbench was run with the adapter's schematic instead
(--schematic). The layout is not changed yet, and the finding stands as F2 in
the review table with its fix, a strap from every dummy to VSS.

7. Run time of the whole-channel testbenches
============================================

Every CPU time in this section is the user time of one ngspice run of pulse_hi
at tt (schematic blocks, extracted adapter, co-simulated logic), either whole
(66.8 us) or its first 16 us, with the sign-off's options and start-up file.
About 78% of it went into device evaluation, and the kit's MOSFET cards carry a
body-resistor network each (rbodymod 1), so the number of MOSFETs sets the cost
of a timepoint.

7.1 Solver options
------------------

Two options were tried on the first 16 us (the three option runs side by side,
the run without options alone) and rejected after a whole run, because they
move the figures by more than the run-to-run agreement that the earlier
tolerance changes kept (section 3.2). The reference
is the sign-off of commit 58ffa4a (charge_mismatch_pct 0.516, settle_us 15.97,
i_final_b_ua -247.27).

.. list-table::
   :header-rows: 1

   * - Option
     - CPU, first 16 us
     - charge_mismatch_pct
     - settle_us
     - i_final_b_ua
   * - none
     - 189 s
     - 0.516
     - 15.97
     - -247.27
   * - ``chgtol=1e-13``
     - 156 s
     - 0.755
     - 16.53
     - -247.18
   * - ``bypass=1``
     - 136 s
     - 0.811
     - 19.50
     - -246.48
   * - both
     - 102 s
     - 1.312
     - 19.50
     - -247.51

``method=gear`` cost 347 s on the same window, which is why only the stress
run, whose peaks must be taken with gear, uses it.

7.2 Logic pins
--------------

The logic's 14 input buffers and 29 output buffers were 168 of the 652 MOSFETs
of the channel. Every input now carries the Liberty capacitance of the cell
that the flow places at its port, and every output leaves through a kit
inverter, with the bridge levels inverted ahead of it so that an output still
reads 0 at the operating point. With CLK bare on its bridge the first 16 us cost
215 s and rejected 1,876 steps against 623, so CLK keeps a kit buffer, and the
window then cost 151 s with 392 rejected steps. The whole pulse_hi gave the same
figures to four digits except charge_mismatch_pct, 0.469 against 0.516, because
the logic's loads changed.

7.3 Comparator clock
--------------------

The comparator was clocked in ARM and GAP too, where no decision is used, and
its regeneration took about 25 of the 61 timepoints of a CLK cycle under gear.
CEN is now high in the four phase states only, and in the trim states only in
the last six clocks of each 64-clock trial, which also keeps the kickback off
TEST while it settles. A GAP cycle of the stress run now takes 38 timepoints.
The trim search of the low range cost 234 s of CPU, where the sign-off of
commit 58ffa4a took 7 minutes of wall time, and found the same codes (16 and 16
at tt). logic_tb checks CEN in every state and in
every clock of both searches.

7.4 DAC units
-------------

The 126 unit sinks were separate instances so that each draws its own
mismatch, because copies made with m share one draw. The kit's cards divide
the mismatch by the square root of their mult parameter, so each bit is now
one instance with m and mult both set to its number of units. Over 40 seeds at
tt, one instance with m=8 and mult=8 spread 2.94% against 2.88% for eight
separate units and 7.45% for one unit (7.45/2.83 = 2.63%), and the nominal
current equals eight units exactly. dnl_lo and dnl_hi read 0.531 and 0.296 LSB
over the 30 samples, against 0.52 and 0.29 before, and every pulse_hi, pulse_lo,
compliance, trim and model figure at tt equals the run before to five digits.
The DAC keeps 27 MOSFETs of 141. The two circuit faults were rewritten for the
new lines (a bit's instance on the wrong drain, the units of one bit too wide).

7.5 Shorter testbenches
-----------------------

The compliance testbench runs each of its two phases for 10 us instead of 20 us
(37.8 us in all), since its load is resistive and its current is averaged from
4 us after the phase start. Both figures stayed within 0.01% of the earlier
run.

The stress testbench ends at 89.95 us instead of 101.9 us. Its second pulse
(CODE 10) now has a 9 us PH_A, so the load is left below the dropout point and
the passive handover completes: the anode electrode starts to rise about 2 us
into PH_B_PASSIVE, and the cathode peaks at 7.26 V as HOLD_E1 begins (signoff
sim at tt; 7.33 V at ss_cold and 7.18 V at ff_hot in the ``.ci/run`` of commit
853cf1d). With
the 20 us PH_A of the earlier run the load kept 0.47 V to the end of the passive
phase, DROPOUT never came and the electrode never passed VSTIM in that phase, so
the case of review item P4 was not covered (finding F6). stress_lv,
stress_hv_vgs and stress_hv_vds read 5.534, 3.923 and 7.424 V at tt.

The stress run keeps gear and now runs with ``chgtol=1e-13``. Its figures are
peak voltages, and at tt they moved by at most 18 mV (hv_vgs_max_v 3.941
against 3.923 V, lv_vmax_v 5.5347 against 5.5343 V, the gate steps by under
5 mV) while its CPU fell from 605 s to 405 s. A looser ``reltol=5e-3`` saved
less and was dropped. The pulse testbenches keep the default charge tolerance,
because their charge figures moved with it (section 7.1).

7.6 Result
----------

pulse_hi at tt cost 901 s of CPU with the netlist of commit 58ffa4a, 720 s with
the logic pins and comparator clock of sections 7.2 and 7.3, and 386 s with
the DAC bits of section 7.4 (the first two side by side on the same machine).
The stress run at tt took 605 s, against 1,468 s for the same testbench
before the change of section 7.4, and the trim search of both ranges 191 s.

The ``.ci/run`` of commit 853cf1d, with every change of this section, took
31.3 minutes on 8 cores: 27.2 minutes for the channel's rows, 2.0 for its
faults and half a minute for the adapter's sign-off. Its ngspice runs used 164
minutes of CPU (compliance 34, pulse_lo 30, model 29, pulse_hi 29, stress 22
and trim 14), the OpenROAD flow 4 minutes on 2 cores, and all of it about 175
minutes, which fits 100 minutes on 2 cores. The 30-minute aim is missed by
about a minute, with the model's corners alone at the end (below), and stays
open as ci-time.

The ``.ci/run`` of commit 844e3ee, with sections 7.2 to 7.4 and the shorter
testbenches but the old charge tolerance of the stress run, took 34 minutes on
8 cores: 29 minutes for the channel's rows and 2 minutes for its faults, and
about 190 minutes of ngspice CPU in all (stress 48, model 33, compliance 32,
pulse_lo 29, pulse_hi 28 and trim 14). The sign-off starts the runs in the
order of the rows of the locked limits, so the model's three corners start
last, after about 16 minutes, and end the run alone. The same pulse_hi deck
cost 386 s of CPU in a development batch of seven runs and 566 to 594 s in the
two ``.ci/run``, with the same 30,186 timepoints, so the machine's throughput
under full load varies by half again.

A ``.ci/run`` with the adapter's sign-off beside the channel's (make -j2)
failed: the OpenROAD flow under logic_flow inherited the jobserver flags and
stopped on a missing floorplan target. The two sign-offs run one after the
other again.


8. Device ratings from power-up to an aborted pulse
===================================================

The stress runs of this section are ``signoff sim`` runs of the stress and
stress_start commands with the extracted adapter and every other block as its
schematic, at VSTIM 7 V. Each device over 1.98 V was listed from the run's
saved node voltages, and each failure was fixed at its cause, first on the
shortest run that showed it.

8.1 Trim legs
-------------

Each trim leg of yb_bias is now one 0.42/20 pfet whose gate sits on VPTRIM, a
0.42/20 diode (m=42) fed 0.87 uA by a 2/16 nfet on VBN. The weights are copies
made with m (1 to 16 in the low range, 2 to 32 in the high). Every select is a
transmission gate and every dump an nfet to VSS, so each switched node always
has an nfet that conducts. Selects of nfets alone, as first proposed, stayed
off at ss_cold (LB at 1.41 V, unit current unchanged from code 0 to 31). With
m=50 the trim step was 0.82 to 0.84% of full scale at all three corners, and
m=42 gives 0.97% (low) and 0.96% (high) at tt. The VB_HI diode went from
1.05 to 1.045 um to keep code 16 at full scale. The stress runs at tt, ss_cold
and ff_hot show no yb_bias device above 1.98 V (1.913 V worst at tt), where the
old legs gave 5.53 V. At tt the trim search found codes 16 and 16 (0.57% and
0.30%), dnl read 0.36 and 0.33 LSB at worst over the 30 samples, and pulse_hi
read 42.6 uA of overhead.

The new legs slowed the low-range phase start. pulse_lo at tt settled in
1.42 us, where the same channel with the old yb_bias settled in 0.87 us (two
signoff sim runs of pulse_lo at tt, differing only in yb_bias), and the
clean-clone sign-off of commit 3234533 read 1.42, 1.44 and 1.32 us. The current
overshot to 112 uA, fell 3% under its final value about 1 us into the phase
and recovered over the next microsecond. With the node voltages saved (pulse_lo
cut at 16 us, tt), LB rose by 40 mV at the phase start against 10 mV before,
because the transmission-gate select holds LB close to VB_LO where the pfet
select had left 0.1 V across itself, and the base legs' gate capacitance
carried the kick to VPT, which moved by -10 and then +6 mV. The base legs carry
84% of full scale, so VPT set the dip. 2 pF from VPT to VDD and 1 pF from
VPTRIM to VDD brought the same cut run to 0.91 us, and the sign-off of commit
f987085 reads 0.89, 0.92 and 0.84 us.

8.2 Ground gates and the aborted pulse
--------------------------------------

The ground gates now swing to VGR, made in yb_nonov by an lvt follower from VDD
with its body at VSS and a 1 uA sink, decoupled by 7.2 pF (section 4 has the
rise of the ground enable). VGR reads 1.14 V at ss_cold, 1.27 V at tt and
1.40 V at ff_hot (stress runs of the sign-off of commit f987085). A ground
device that sources current holds VGR plus the depth of its drain below ground,
1.40 + 0.31 V at ff_hot.

The first try kept the ground device at 12 um and a 20 um follower. At ss_cold
it then discharged the aborted pulse's load at 0.61 mA, the restore came 136
clocks later with E1 still at 1.38 V, and the divider restored at that level put
2.47 V on E1's top stack device when the low-code pulse later lifted E1 to
7.14 V (stress, ss_cold, 10.8 us above 1.98 V). At 18 um the discharge ran at
0.92 mA at ss_cold with E1 at 0.29 V at the restore, and with the 60 um follower
of section 4 it runs at 1.03 mA at ss_cold and 1.5 to 1.6 mA at tt and ff_hot,
with E1 at 0.09 V at the restore at ss_cold. The dwell of 136 clocks stands.
The ground current is thus above the 1 mA of the plan at tt and ff_hot, and
hva_stress_lv, which pulls the ground against an electrode held at VSTIM +
0.5 V, reads 1.843, 1.905 and 1.897 V with the adapter testbench's rail built
from the same 60 um follower (signoff run of signoff/hva.toml after commit
f987085, which had left that testbench's follower at 20 um and read 1.906 V at
ss_cold).

IBUS has no DC path outside the phases. At ff_hot the leakage of E0's select
switch, whose bottom node sat at -0.30 V, drew it to -0.24 V, and the
comparator's input switch held 2.13 V from IBUS to its gate for 11 us. The
comparator now holds IBUS at VSS through a 1/0.5 nfet while BEN is low (RESET,
REST and HOLD). A first clamp gated by the comparator's idle state held IBUS
in ARM and GAP too, and IBUS then stepped from 0 V to the blocking stack's
bottom node at the phase start, which kicked OI 0.27 V above VDD through the
gate of the DAC's 40 um output switch (2.16 V at ff_hot).

8.3 Stack without VDD
---------------------

With VDD absent V_ON falls to 0 V within a few microseconds, because the 200 um
lvt diode from VDD leaks it away, and the gate nodes have no DC path while RG is
held low. The state of the stack then depended on where the operating point
put the electrodes. Each anode now pulls its electrode to VSS through a 2/4
g5v0d10v5 nfet gated by its hold-off signal Q, which is high only while VDD is
absent, so every terminal of the stack comes to rest at 0 V. stress starts
both electrodes and the load at 0 V. stress_start starts E1 at VSTIM, E0 at
VSTIM/2 and V_ON at VDD - 0.4 V, with each gate on the divider's ratios from
V_ON to its electrode (0.272, 0.544 and 0.827 from G2 up, read from the gate
steps of the stress run). The common mode of the load falls within 5 us, E0
stops about 0.3 V below ground on its junctions, E1 empties slowly, and REST
after VDD comes up discharges the rest before the first restore.

8.4 Booster tail
----------------

The booster's tail switch sat between VDD and the tail sources. At the ARM
entry the tail devices formed their channels from TL, which fell to -0.82 V
while VPB was kicked up by 0.26 V (2.62 V in stress at tt). The switch now sits
at the tail's drain, so the tail's gate and sources never move. With the
switch open the drain node TD had no path while VDD came up and fell to
-0.77 V, so a 0.5 pF MIM from TD to VDD supplies that charge. The booster
bench reads 86.4 deg of phase margin at tt.

8.5 Comparator
--------------

The NOR latch after the StrongARM left the middle node of each pfet stack
floating, and a switching gate kicked it 0.33 V past VDD (2.12 V). The latch
is now two cross-coupled inverters set and reset by nfets from OP and ON,
with no stacked device. Its set and reset devices are 0.42/0.5 and each side
carries 12 fF, so a fast edge on one side no longer kicks the other below
ground.

The reset devices of PP, PN, OP and ON dumped their channel charge into those
nodes as they turned off, down to -0.23 V. They now take a delayed and slowed
copy of CKB (CKD, two inverters with a 0.42/1 pull-down and 32 fF), and PP, PN,
OP and ON each carry 25 fF, and CKB and CKI carry 18 and 12 fF. In a block
run at ff, 70 C and 1.89 V the internal nodes stay within -0.044 and 1.919 V,
and a decision takes 1.1 to 1.4 ns.

The input capacitors were nfet MOS capacitors, which lose their capacitance
near 0 V. At the phase start IBUS sits near 0 V, and the first decisions'
kickback took INP 80 mV below ground for about 20 ns (1.97 V against VDD at
ff_hot). They are now MIM capacitors of the same 0.54 pF.

8.6 Logic output edges at ff_hot
--------------------------------

At ff_hot VDD is 1.89 V and leaves 90 mV to the 1.98 V limit. A kit inv_1 with
a 50 ps input edge overshot VDD by 0.12 V into 2 fF and by 0.03 V into 20 fF
(ngspice, ff, 70 C, with reltol 2e-3 and 1e-4 alike), and a dfrtp_1's output
edge into such a load is 27 to 42 ps in the ff Liberty. The logic outputs had
no wire estimate in yb_channel, so each inverter that drives an enable kicked
its output past a rail. Each logic output now carries the 20 fF of an estimated
route to its block, and so does each enable that yb_nonov drives into another
block (added in a commit of its own after the review of the change, with the
run that covers it named in section 8.8). Inside yb_nonov, the second stage of each on-delay cell
was kicked to 1.97 V by the NAND's fast input through the gate of the NAND's
lower nfet, and now carries 12 fF.

8.7 Defined start
-----------------

With the dummies tied, the operating point of every whole-channel testbench
converges without the transient fallback, and pulse_hi, pulse_lo and
compliance start with both electrodes and the load at 0 V by .ic. pulse_hi at
tt read 0.469% of charge mismatch in the sign-off of commit 853cf1d, with the
electrodes floating at about 1.35 V from the fallback operating point, and
0.249% with the defined start and the changes of this section (schematic run at
tt, extracted adapter, before the trim legs of section 8.1).

8.8 Sign-off
------------

``.ci/run`` in a clean clone of commit f987085 with an empty HOME, its own
virtual environment and a copy of the locked limits beside it took 17.9
minutes on 8 cores and exited 0. signoff/hva.toml: SIGNOFF PASS.
signoff/yelbridge.toml: SIGNOFF OPEN, the only failing row being settle_hi,
which is listed. The channel's rows took 14.7 minutes and its three faults 1.1
minutes, and the machine was busy for 107 minutes of CPU over the run. stress_lv
reads 1.888, 1.797 and 1.965 V at tt, ss_cold and ff_hot, and stress_start_lv
1.827, 1.749 and 1.919 V. Two earlier clean-clone runs, of commit 3234533 (before
the bias decoupling of section 8.1) and of commit 6aa7ce5 (before the faster
ground-gate rail of section 4), took 20.4 and 22.4 minutes and gave the same
stress figures.

A clean-clone run of commit d70ee1c (documents, and the adapter
testbench's rail built from the 60 um follower since f987085), exited 0 in 11.7
minutes with 67 minutes of busy CPU. It printed every figure of the channel as
the run of f987085 did, and hva_stress_lv 1.843, 1.905 and 1.897 V.

After the review of the change, each enable that yb_nonov drives into another
block got the 20 fF wire estimate that the logic outputs carry (commit
845fdf8). Its clean-clone run exited 0 in 12.4 minutes with 70 minutes of busy
CPU. stress_lv reads 1.850, 1.766 and 1.952 V, stress_start_lv 1.847, 1.750 and
1.927 V, charge_balance_hi 0.139, 0.163 and 0.230%, and settle_hi is unchanged
at 16.54, 16.51 and 16.52 us.

9. Phase start after GAP at full scale
======================================

The runs of this section are ``signoff sim`` of one testbench at one corner
(extracted adapter, every other block as its schematic, logic co-simulated),
and block runs of hv_nonov at two crossings of benches/crossings.toml
(schematic).

9.1 DAC output switch before the select
---------------------------------------

stress_passive, a testbench of the project's own configuration, scans every
device through a 504 uA PH_A of 20 us into 2.5 nF from READY, a GAP of 10 us
and 25 us of PH_B_PASSIVE at VSTIM 7 V. On the tree of commit 4689660 it read
2.094 V at tt and 2.248 V at ff_hot from the gate of the DAC's 40 um output
switch to its body at the start of PH_B_PASSIVE (1.937 V at ss_cold). In GAP
IBUS floats at its level at the end of PH_A (0.71 V at tt) and the blocking
stack's bottom node sits at 1.27 V. OI rose at the clock edge, the DAC took
IBUS to 1 mV within 5 ns, and the select, whose enable passes an on-delay of
yb_nonov, closed 8 ns after OI and lifted IBUS to 0.75 V within 0.2 ns. The
channel of the output switch, then on, carried that step onto OI, which the
logic's kit inverter could not hold, and E1's bottom node fell from 1.27 to
0.78 V in 5 ns. The stress testbench runs its passive phase at code 10, where
IBUS stays above 0.61 V until the select closes.

yb_nonov now holds OI near VSS with a 4 um nfet against the logic's inverter
until SD0 or SD1 is past VDD/2 and an on-delay of about 3 ns has passed, and
again as soon as both selects are off. OI rises 3.2 ns (ff_hot_vdd_low) to
6.2 ns (ss_cold_vstim_high) after the select (hv_nonov). IBUS now meets the
bottom node from its floating level with the switch off: at ff_hot it steps
from 0.90 to 1.21 V with OI at 0.03 V, OI then rises to 1.890 V and no higher,
and CSEL_N peaks at 1.916 V (stress_passive at ff_hot).

Three versions were run, with pulse_hi at tt as the check of the charge
balance (0.139% on the tree of commit 4689660, as in the sign-off of commit
845fdf8, whose circuits it holds):

1. OI through an on-delay cell of yb_nonov, a NAND of OI, the select sense and
   its delayed copy with a driver, cleared the phase start, but the DAC's
   switch then opened 0.14 ns later at a phase end. The DAC's summing node
   took more charge from IBUS after its bits had turned off, the cascode gate
   came to rest in GAP at 0.18 V instead of 0.52 V, and the next phase start
   lost 18 pC: charge_balance_hi 0.509%. The select sense, kicked through the
   NAND gates by OI's logic edge, reached 2.00 V at ff_hot, and 1.97 V with
   12 fF on it.
2. A transmission gate from OI to the switch, shut with the switch's gate
   pulled down until a select was on, left the cascode gate at 0.32 V:
   0.394%.
3. The hold-off above, where the logic's inverter alone drives OI's fall:
   0.156%, and settle_us 16.537 us against 16.538 us.

The cascode gate has no defined level while the DAC is biased with its output
open (pending row cascode-hold), which is why a fall 0.1 ns later moved it by
0.2 to 0.3 V. The select sense is the input of an on-delay cell like the
others of yb_nonov and carries 25 fF. With it at the bottom of the NAND stacks
of version 1 instead, a middle node floated 0.11 V below ground for 180 ns
after the selects fell (stress_passive at ff_hot).

9.2 Bleed switch in a full-scale handover
-----------------------------------------

stress_passive at ff_hot also read 1.991 V from gate to drain on the bleed
switch of E0's adapter when E0's anode turned on in the handover of
PH_B_PASSIVE, 18 ns above 1.98 V, on the tree of commit 4689660 and again
after section 9.1. The ground device then sources the 504 uA of the passive
phase with the bottom node at -0.081 V, and the bleed gate followed AD0 to
1.907 V. The bleed enables BD0 and BD1 now swing to the ground-gate rail VGR,
as the ground gates do: 1.496 V from gate to drain (stress_passive at ff_hot).
The adapter testbench drives BLD_EN to the same rail, and hva_stress_lv reads
1.844, 1.905 and 1.891 V (``signoff run signoff/hva.toml`` on the working
tree). With this change alone pulse_hi at tt read 0.162%.

9.3 Sign-off
------------

``.ci/run`` in a clean clone of commit 015084c with an empty HOME, its own
virtual environment and a copy of the locked limits beside it exited 0 in 34.1
minutes on 8 cores, over the 30-minute aim (pending row ci-time), with 221
minutes of busy CPU. signoff/hva.toml: SIGNOFF PASS, hva_stress_lv 1.844, 1.905
and 1.891 V. signoff/yelbridge.toml: SIGNOFF OPEN, the only failing row being
settle_hi (16.54, 16.51 and 16.52 us), which is listed. stress_passive_lv reads
1.857, 1.856 and 1.956 V at tt, ss_cold and ff_hot, stress_lv 1.855, 1.776 and
1.955 V, stress_start_lv 1.847, 1.750 and 1.927 V, charge_balance_hi 0.156,
0.133 and 0.241%, charge_balance_lo 0.165, 0.544 and 0.026%, settle_lo 0.89,
0.92 and 0.84 us, compliance under 0.005% and model_agreement 0.61, 0.46 and
0.56%; trim, dnl, booster, overhead and the logic rows read as in the run of
commit 845fdf8, and the four planted faults are caught. Every testbench ran
about three times slower than in that run a day earlier (pulse_hi at tt in 11.9
against 3.3 minutes), and the three stress_passive runs were the last to start.
The README's table and run times and the datasheet's table and pulse curves
come from this run.

10. Trim search on the channel
==============================

10.1 The channel held no search
-------------------------------

The top cell instantiated yb_ctrl and no yb_trim: TRIM_LO and TRIM_HI went
straight to yb_bias, the channel had no TRIM_DONE or TRIM_Q pins, and the
comparator was clocked at every clock of the trim states. The trim testbench
runs yb_logic on yb_bias, yb_dac, yb_booster and yb_cmp outside the channel, so
the top cell's wiring was never simulated in a trim state.

benches/trim_channel.sp runs the trim state of one range (parameter range) on
the whole channel: TEST fed from 1.5 V through the bench resistor of the range,
VTRIM at 0.6 V, the TRIM pins at code 16, and the figures read at falling edge
367, 40 clocks after the fifth decision. It prints the full-scale error of the
current into TEST against code 63 of the range, TRIM_DONE and TRIM_Q; the rows
trim_channel and trim_channel_done stand in signoff/yelbridge.toml. On the
previous channel (commit 9303ae3, which adds the testbench alone; ``signoff
sim`` of trim_channel, extracted adapter) each run stopped at its measures with
"no such vector as v(trim_done)" and v(trim_q4) to v(trim_q0), and the current
into TEST at the pins' code 16 was 0.61% off full scale at tt, 5.62% at ss_cold
and 4.33% at ff_hot in the low range, and 0.30% at tt in the high range.

10.2 Fix
--------

yb_channel now holds yb_logic, the whole logic: its TL and TH set yb_bias (the
search register of the range in its trim state, the TRIM pins otherwise),
TRIM_DONE and TRIM_Q[4:0] are channel pins, and CEN comes from yb_logic, which
clocks the comparator in a trim state only in the last six clocks of each
trial. TL and TH carry the 20 fF wire estimate of the other logic outputs.
The co-simulation image carries all 46 outputs in two vectors, the 30 of the
control and the 16 of the trim (benches/yb_logic_cosim.sv); the spice view
spice/yb_logic.spice now has every output, and the trim testbench reads the
code found from TRIM_Q. yb_ctrl's own view and image are gone.

At tt the search found code 16 in both ranges, with 0.566% (low) and 0.301%
(high) after trim and TRIM_DONE high (``signoff sim`` of trim_channel at each
range). pulse_hi at tt read charge_balance_hi 0.155% against 0.156% on the
previous tree, with the same settle_us and amp_error_pct to four digits; run
beside it on the same machine it took 871 s against 779 s.

10.3 Sign-off
-------------

``.ci/run`` in a clean clone of commit 3a56af1 with an empty HOME, its own
virtual environment and a copy of the locked limits beside it exited 0 in 39.3
minutes on 8 cores, over the 30-minute aim (pending row ci-time), with 268
minutes of busy CPU. signoff/hva.toml: SIGNOFF PASS. signoff/yelbridge.toml:
SIGNOFF OPEN, the only failing row being settle_hi (16.54, 16.51 and 16.52 us),
which is listed. trim_channel found codes 16 and 16 at tt, 22 and 16 at
ss_cold and 11 and 16 at ff_hot (low and high range), leaving 0.57 and 0.30%,
0.30 and 0.88%, and 0.64 and 1.01%, with TRIM_DONE high in all six runs; the
block trim testbench found the same low-range codes. In the high range at tt
the block testbench now finds code 15 (1.22%) where the run of commit 015084c
found 16 (0.30%): at code 16 the current is 502.5 uA, so TEST sits 0.5 mV
above VTRIM at the first trial and that decision falls at the comparator's
resolution (pending row trim-rounding). The rows compared with that run
moved by at most 0.011 V or 0.02%: stress_lv 1.855, 1.765 and 1.956 V, stress_passive_lv
1.857, 1.856 and 1.956 V, charge_balance_hi 0.155, 0.133 and 0.241%,
model_agreement 0.61, 0.46 and 0.56%.

11. Settling at code 1
======================

11.1 INP charged through the load
---------------------------------

The settle rows of the locked limits use code 63 (pulse_lo) and code 31
(pulse_hi) alone. benches/settle_code1.sp runs the sequence of pulse_lo to the
end of PH_A at code 1 of the low range (1 uA into 40 kohm and 2.5 nF, 1 pF on
each electrode, trim code 16, ARM 2 us), and the row settle_code1 asks for 2 us
from the bus edge. On commit ed9b69a (``signoff sim`` of settle_code1,
extracted adapter) it read 2.110 us at tt, 1.966 us at ss_cold and 2.001 us at
ff_hot.

In a copy of the tt run that also saved INP and IBUS, IBUS sat at 1.026 V from
1 us on while INP was at 0.925, 0.958 and 0.992 V at 1.5, 2 and 3 us, and the
load current, averaged over a clock, was 4.9, 2.3 and 1.0% above its final
value. The comparator's IBUS switch, a 0.5/20 nfet with VDD on its gate, is
near threshold at 1 V: with 0.54 pF its small-signal RC is 148 ns at V_DO
(0.46 V) but 2.35 us at 1.03 V (tt), 30.7 us at 1.03 V (ss_cold) and 17.9 us at
1.25 V (ff_hot), where IBUS sits at that corner (ngspice operating points of the
switch alone). INP, at 0 V through ARM, therefore charged for microseconds, and
that charge is drawn through the load, not through the DAC. At code 63 it is
0.05% of the current.

11.2 Attempts and fix
---------------------

Each attempt below ran the settle_code1 deck with the comparator's lines of the
netlist changed, in a copy of the ``signoff sim`` run folder (same header,
options and extracted adapter, one ngspice thread).

1. A 0.5/20 pfet beside each nfet switch, making transmission gates: 2.147 us
   at tt. The pfet is also near threshold at 1 V with its well at VDD.
2. Input capacitors of 0.1 pF: 1.145 us at tt. Not taken, because it cuts the
   isolation RC at V_DO, which spreads the kickback, to a fifth; no other row
   was run with it.
3. lvt 0.5/20 switches for IBUS and V_DO: 1.629, 1.538 and 1.850 us at tt,
   ss_cold and ff_hot.
4. lvt 0.5/14: 1.352 us at tt and 1.511 us at ff_hot.
5. lvt 0.5/10, the fix: 1.216, 1.208 and 1.324 us (``signoff sim`` of
   settle_code1 at each corner).

The IBUS and V_DO switches are now lvt 0.5/10 um; the TEST and VTRIM switches
are unchanged. With 0.54 pF the RC is 60 ns at V_DO and 0.31 us at 1.03 V (tt),
0.16 us at 0.8 V (ss_cold) and 0.92 us at 1.25 V (ff_hot). At tt (``signoff
sim``) settle_lo reads 0.882 us, charge_balance_lo 0.173%, settle_hi 16.465 us
against 16.537 us for the previous comparator run beside it, charge_balance_hi
0.147% against 0.155%, and compliance 0.0029 and 0.0082%. In pulse_hi's
balancing phase before the handover (10 to 15 us into it), where IBUS falls
toward V_DO, the load current departs from its mean over one clock by at most
0.054%, against 0.065% with the previous comparator.

11.3 Sign-off
-------------

``.ci/run`` in a clean clone of commit fe485a7 with an empty HOME, its own
virtual environment and a copy of the locked limits beside it exited 0 in 15.1
minutes on 8 cores, with 98 minutes of busy CPU; each testbench ran about three
times faster than in the run of commit 3a56af1 a day earlier on the same
machine (pulse_hi at tt in 3.9 against 11.6 minutes). signoff/hva.toml: SIGNOFF
PASS. signoff/yelbridge.toml: SIGNOFF OPEN, the only failing row being
settle_hi (16.46, 16.32 and 16.44 us against 16.54, 16.51 and 16.52 us in that
run), which is listed. settle_code1 reads 1.216, 1.208 and 1.324 us at tt,
ss_cold and ff_hot, settle_lo 0.88, 0.91 and 0.83 us, charge_balance_lo 0.173,
0.561 and 0.029%, charge_balance_hi 0.147, 0.123 and 0.231%, stress_lv 1.855,
1.764 and 1.955 V, stress_passive_lv 1.873, 1.856 and 1.952 V, stress_start_lv
1.847, 1.750 and 1.927 V, compliance under 0.005%, model_agreement 0.60, 0.47
and 0.55%; trim_channel found the same codes as in that run, and the three
planted faults of the channel and the one of the adapter are caught. The README's table
and run times and the datasheet's table and curves come from this run.
