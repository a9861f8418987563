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
The switches are now 0.5/20 um.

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
the phase the load current shows spikes of up to 900 uA (doc/pulse_hi_tt.png)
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

pulse_hi at tt with the co-simulated logic cost 1,290 s of CPU (59.5 us) and
1,290 s again for the 66.8 us testbench with the 10 us restore dwell, with
ngspice's default tolerances. A 4 us window of REST showed 23 timepoints a CLK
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
