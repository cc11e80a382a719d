..
   ----------------------------------------------------------------------
   design_review.rst  review findings, fixes and covering runs
   ----------------------------------------------------------------------

=====================
fanrect design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second review of the plan followed. The
table below keeps every finding with its failing case, its severity, the
fix that the design carries, and the run that covers it. Results are from
the schematic, from the runs named in section 3, unless a line says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - Typical and slow, -10 dBm, 1.30 V: a 0.23 V diode drop needs
       millimetres of width, and a width that keeps C_in small drops
       0.45 to 0.6 V, so the match loss rises to 28 to 35 %.
     - critical
     - Budgets rebased on a forward drop near threshold. Single-stage
       bench at every corner before the sizes settled.
     - stage bench and harvest at three corners. Load row met on the
       schematic (worst 12.79 uA at slow, 14.68 uA at typ, against 10.8 uA). Extracted core not built yet (listed).
   * - 2
     - ss, -20 C, 0 dBm: a diode-stack clamp at 2.7 V gives 1.5 V across
       a diode, and an rhigh-loaded shunt gate overshoots by 0.2 to 1 V
       at power-up.
     - critical
     - Threshold-difference trip (hv against lv NMOS gate voltage) set
       from measured forward drops, feed-forward cap_cmim and a power-up
       boost on the trip stage. The stress bench starts from an empty
       store and takes the whole run.
     - stress at three corners: 1.480 V (slow), 1.541 V (typ), 1.536 V (fast) against 1.32 V. Still open and listed,
       because the forward drop at the 0 dBm peak current is 0.85 to
       0.93 V, not the 0.55 to 0.7 V of the plan.
   * - 3
     - PD high, 1.5 V, ff, 85 C: a low-drop pass device leaks only a few
       hundred times below its peak, so the string leaks 100 to 400 nA.
     - major
     - Forward drop kept near threshold. The stage bench prints the
       forward-to-reverse ratio.
     - stage bench ratio 4.99 (typ), 6.53 (slow), 3.17 (fast) decades.
       The six-diode string leaks 12.0 nA at ff, 85 C, inside its 60 nA
       share. pd_leak: worst 34.7 nA (fast) against 200 nA.
   * - 4
     - A Schmitt inverter fed from a plain divider trips at a VSTORE
       proportional to the hv NMOS threshold, so the rising threshold
       moves by twice the device's shift.
     - major
     - Diode-connected sg13_hv NMOS at the divider's foot, a current
       comparator against copies of the foot current, and rppd in the
       lower leg to cancel the comparator's temperature drift.
     - pgood at three corners with 30 samples each: rising 1.313 to 1.469 V, falling 0.919 to 1.111 V, hysteresis 327 mV or more, all 90 runs met.
       Mismatch sigma is 25 to 36 mV, above the 0.05 V (3 sigma) plan
       budget, while every sample meets the rows.
   * - 5
     - Slow corner: the main row needs VSTORE above 1.30 V through the
       switch, and 1500 cycles from a preset leave a start-up error as
       large as the margin.
     - major
     - Switch of 388 ohm at 1.30 V, slow. The main bench presets VSTORE to
       1.305 V, runs 4000 cycles and prints the slope over the last 500.
     - main at three corners: 1.552 V (typ), 1.450 V (slow), 1.685 V (fast) against 1.30 V.. The run is now 7000 cycles with the detector state held, and the presets of 1.25 and 1.35 V end 1.8 mV apart at slow (design failures 4.7). The CI run of commit 6fb5077 gives 1.466 V (typ), 1.345 V (slow) and 1.614 V (fast) on the extracted core.
   * - 6
     - sens at 1.60 V: PGOOD rises inside the window and charging PGOOD
       and VOUT costs 0.7 to 1.5 uA.
     - major
     - Held-node runs start from the operating point, the detector
       state is preset with .ic inside the hysteresis band, VOUT is preset
       to the held voltage, and the post script fails a run whose PGOOD,
       switch gate or VOUT moves more than 10 mV in the window.
     - harvest at every corner with the window check: no run failed the check.
       With 1 pF added on PGOOD, sens moved by less than 0.001 uA at every corner (4.29, 5.93 and 7.98 uA at slow, typ and fast).
   * - 7
     - Slow corner: a 5 Mohm divider with 95 fF at the tap settles in 270
       to 425 cycles, so the wake takes 570 to 725 cycles.
     - major
     - Speed-up cap_cmim across the upper leg (0.29 pF) and across the
       lower leg (0.6 pF), sized on the wake bench.
     - wake at three corners: 223 (typ), 213 (slow) and 215 (fast) cycles against 500. The tap settles to 95 % in
       about 3 cycles.
   * - 8
     - The off switch's leakage charges an open VOUT and stops, and a
       10 Mohm PD pull-down draws 150 to 230 nA at 85 C.
     - minor
     - The idle bench returns VOUT to VSS through 120 kohm with PD
       asserted and drives PD from the held VSTORE. No resistor
       pull-down on PD.
     - idle with PD asserted at 85 C at three corners: worst 34.7 nA (fast) against 200 nA.
   * - 9
     - Cold start at VSTORE = 0.5 V: the foot device barely conducts, the
       tap sits at VSTORE and PGOOD reads high.
     - major
     - PGOOD is a NOR of the comparator output and the inverted divider
       top, so it stays low while the divider carries no current, with
       38 fF to VSS below about 0.45 V.
     - pgood swept from 0 V to 1.8 V and back to 0 V, row pgood_edges,
       and startup with row startup_edges: 0 extra edges in all 90 pgood runs and in the three start-ups.
   * - 10
     - A PD pin released by a tri-state driver stays high, because the
       keeper conducts only while PD is low.
     - major
     - A bleed of six series sg13_hv NMOS (0.3 by 100 um, gates at VSTORE)
       that also conducts with PD high, 15 to 20 nA at 1.5 V, 85 C.
     - release at three corners, row pd_release: 0.93 to 1.40 us against the own bound of 5 us.
   * - 11
     - The kit PMOS has no well-to-substrate junction, so the floating
       wells load nothing in simulation and the current reads about 8 %
       high.
     - major
     - A well-to-substrate junction (ddnwpsub through isolbox, 5.6 by
       9 um) from each well to VSS in fanrect_stage.
     - Carried by every rectifier run. The check that the extracted
       netlist holds it exactly once waits for the drawn core (listed).
   * - 12
     - A clamp that follows the shunt threshold must span about 0.2 V of
       gate drive plus 0.24 V of threshold drift, so the slow cold clamp
       reaches 2.05 V.
     - major
     - The threshold-difference trip of finding 2. The limiter alone was
       swept at slow and fast before the other blocks were sized.
     - clamp at three corners, rows clamp_leak and clamp_level:
       1.679 to 1.863 V at 0.5 mA, 31.2 nA or less at 1.60 V. The stress row itself is still open (finding 2).
   * - 13
     - VSTORE at 3.0 V from an external store: the shunt gate follows
       VSTORE and the shunt draws many milliamperes.
     - major
     - 520 ohm of rppd in the shunt's source bounds the current.
     - overvolt at three corners, row overvolt: 2.09 to 2.48 mA against the own bound of 3.0 mA.

1.1 Second review of the plan
-----------------------------

A second review of the revised plan (RF regulator, drawn core, collapse
row) gave five more findings. The table numbers them R9 to R13 to keep
them apart from the cases above. Figures come from the clean-clone CI
runs of commits 62b748d and 6fb5077, as each line names.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R9
     - The regulator gains control only near VSTORE = 1.15 V at ss,
       -20 C, and a class-A error stage is too slow for a restored field.
     - critical
     - On-demand drive and a VSTORE-rate start were designed
       (fanrect_regulator, design failures 3.8 to 3.14).
     - Not covered. The regulator stopped the cold start and was taken
       out (3.16). stress open at 1.483 to 1.542 V (extracted, CI run of
       commit 6fb5077).
   * - R10
     - A set point on stage 1's input diode plus overshoot and droop puts
       the highest device at 1.30 to 1.35 V.
     - major
     - Watch stage 3's output diode through the sense port of the core.
     - The sense port is in the drawn core. Set-point row not built
       (listed).
   * - R11
     - The detector lags a 0.4 to 0.5 V/us fall by 0.9 us, so PGOOD falls
       below 0.80 V.
     - major
     - Falling-edge boost of the comparator node (74 fF through a
       follower), idle at rest.
     - collapse on the extracted core in the CI run of commit 6fb5077:
       0.988 V (typ), 0.956 V (slow) and 0.936 V (fast), switch open and
       no extra edge at every corner. The benches now hold the chain
       through the operating point (design failures 4.8).
   * - R12
     - Once the stage is drawn, a schematic-only selector fault no longer
       reaches the simulated stage.
     - major
     - One patch to the layout script and the stage schematic, with the
       layout build as its build step.
     - tests/faults/selector.patch ties xa2's gate to its anode in both
       files. The load row has more margin (9.7 % at slow) than the slip
       costs (8.5 %), so the fault is held to main: caught at 1.2775 V
       (slow) in the CI run of commit 6fb5077, DRC and LVS of the patched
       core clean. The model's fitted I_s falls by 63 % (typ), while its
       per-stage loss moves by 2 % (design failures 7.1). The fault
       is now aimed at stage_drop2 (R23).
   * - R13
     - Benches below the top level lose the well junctions, and the
       stage reads about 8 % high.
     - major
     - fanrect_stage_wells and fanrect_wells beside every drawn stage or
       core, checked by python3 -m fanrect.wells.
     - make wells in the CI run of commit 6fb5077: 6 wells with one
       junction each in every harvest run, 2 in each model stage fit, 6
       in each model core run, 8 in the stage run.

1.2 Third review
----------------

The third review read the landed macro (clean clone of commit 8bca93b)
and the regulator's new form. The table numbers its findings R14 to R23.
Results come from the runs that each line names.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R14
     - The first regulator, on stage 3's output diode with a floating
       set point from nanoampere strings, stopped the -10 dBm start at
       0.93 V and drew 2.8 uA at 1.5 V with no RF.
     - critical
     - fanrect_regulator watches stage 1's input diode (port mid1)
       against a replica of its pass device that conducts only in the
       dip, with a bias that runs only while RF is present.
     - Not met. Three attempts with this regulator (design failures 9.9) were
       simulated in the macro and none met regulator_trip,
       regulator_sense or regulator_step, so it is not placed (9.10).
       The revised block placed on a branch missed stress and
       regulator_step and broke clamp_leak in mismatch (9.13).
       Startup at slow took 3213 and 3232 cycles with attempts 1 and 2,
       with no false edges. stress open, listed.
   * - R15
     - An 800-cycle stress run ends before the store settles under a
       regulator, and reads up to 0.12 V low.
     - major
     - The stress bench runs 2400 cycles and prints vmax_v only if
       VSTORE moved less than 20 mV over the last 300.
     - The 2400-cycle stress bench without the regulator: 1.501 V at slow;
       no figure at typ and fast, where VSTORE fell by 58 and 27 mV over
       the last 300 cycles (CI run of section 4). Row open, listed.
   * - R16
     - A peak sense with a 1 ns attack misses the dip and left 1.414 V
       at slow in the ideal form.
     - major
     - The replica is driven by the dip's own charge, and the held
       node recovers between dips.
     - regulator_sense on the block (attempt 4): no figure, because the
       held value moves by 2.4 to 16.6 mV for a 45 mV step (revised
       block) and the bench asks for half the step. Open, listed (9.11,
       9.13).
   * - R17
     - The match holds the load row only at its centre (5 % on L_P
       loses the row at slow).
     - major
     - The match is chosen for the worst load over slow, typ and fast
       at 902, 915 and 928 MHz (make match), and make tolerance runs
       both elements 2 % and 5 % off at slow.
     - make match kept C_S = 0.39 pF and L_P = 51 nH, worst 11.26 uA at
       slow and 928 MHz. make tolerance at slow: load and sens hold with
       either element 2 % off and with C_S 5 % off; L_P 5 % off gives
       10.04 and 10.20 uA (design failures 8.1). Extracted core.
   * - R18
     - The regulator's off state loads RF and detunes the match.
     - major
     - x is lifted towards VSTORE so that the switch drains never
       conduct, and the match is chosen again with the regulator in
       place.
     - x is lifted towards VSTORE by xhx. With the match
       unchanged the off state took 7.0 % of load and 11.8 % of sens
       at typ (attempt 3). A match search with attempt 4 placed chose
       0.34 pF and 54 nH and left load 4 to 6 % below its figure
       without the regulator (9.13). Open, listed under regulator.
   * - R19
     - The settled VSTORE still sets the stress figure when the shunt
       sinks the regulated current at up to 1.85 V.
     - critical
     - The shunt sense drives the regulator's own VSTORE switch
       (detune), which starts below the shunt's onset in every sample.
     - The detune output trips 31.7 to 47.9 mV below the shunt's onset
       in the 30-sample clamp runs, never below 1.654 V (design
       failures 3.18). With attempt 3 in the macro, stress_held gave
       0.818 to 1.297 V at every corner and level but fast at 1.75 V
       (1.349 V), and the revised block placed gave 0.820 to 1.313 V
       at every corner and level (9.13). Without the regulator
       stress_held is open, listed.
   * - R20
     - A threshold 70 mV above the load-point depth fails stress at slow.
     - critical
     - The threshold window is 20 to 45 mV over corners, temperature,
       mismatch and VSTORE.
     - regulator_trip on the revised block without mismatch: 27.5,
       22.2 and 32.7 mV at 1.30 V and 35.9, 30.9 and 43.1 mV at 1.75 V
       (typ, slow, fast), met. In 30 mismatch samples at 1.30 V, 8 to 11
       a corner do not trip, and 9.12 shows that this average
       comparison cannot hold the window in mismatch. Held over
       mismatch: open, listed. Crossings in doc/crossings.rst.
   * - R21
     - A p+ or n+ diffusion or a thin gate on mid1 or x can conduct or
       see more than 1.32 V.
     - critical
     - The replica's well is switched to its higher terminal by two
       selectors, nothing on x is thin-oxide, and the stress include
       takes every terminal pair on mid1 and x.
     - In the schematic the replica's well is switched by xsa and xsb,
       and x carries only sg13_hv devices. The terminal pairs of the
       regulator's devices were not measured in CI, because it is not
       placed. Placed on a branch, xr, xsa and xsb reached 1.31 V at
       most (attempt 4, typ and slow from rest, 9.13).
       benches/device_stress.spice takes all 18 diode pairs and has a
       place for the regulator's pairs (mid1-h, mid1-nr, h-nr), to be
       filled when it is placed.
   * - R22
     - A DC replica at the pass device's density draws about 1 uA and
       breaks iq and pd_leak.
     - major
     - The replica conducts only in the dip and its reference runs only
       while RF is present.
     - Attempt 3's standing reference draws 10.7 to 25.3 nA from 1.0 to
       3.0 V over the corners (regulator alone), and the revised block
       6.5, 8.8 and 16.9 nA at 1.5 V (slow, typ, fast). iq and pd_leak in the
       CI run of section 4 are without the regulator.
   * - R23
     - CI took 33 minutes, the selector fault had no short row, and a
       step from rest ran past the end of its run.
     - major
     - stage_drop2 on the stage bench for the selector fault, the trip
       row on a reduced deck, the step from a settled preset with the
       start from rest as its own run.
     - The faults group ran in under a minute in the CI run of section 4:
       selector caught on stage_drop2 (88.2 mV against at most 82 mV,
       77.3 mV clean), PGOOD tap on pgood_rise_nominal. regulator_step
       runs 2 x 3 runs. CI time in section 4.

Two further points were noted and not counted. The limiter_loop .ac run
sees the shunt's loop alone, and the regulator_step bench covers the path
through the detuning. The core's sense port was renamed to mid1 in the
same commit as every deck that named it (commit 82b075a).

1.3 Later finding
-----------------

Later reads of the landed macro found two more faults, which the table
gives with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R24
     - An external store of 1 nF to 10 uF left -6.8 deg of loop margin.
     - critical
     - Finite DC gain through droop, a lead, more feed-forward.
     - limiter_pm_store 49.9 deg, limiter_ring 0.00093 (section 4).
   * - R25
     - Static falling threshold up to 1.218 V at ss, 85 C in mismatch.
     - minor
     - Reference legs 5.8 and 7.2 um.
     - pgood_fall_hot 1.019 to 1.137 V; 0.865 to 1.137 V at six ends.

2 Stage bench
=============

The single-stage bench drives one fanrect_stage as the first stage of a
chain held at 0.433, 0.867 and 1.30 V, through the match at -10 dBm. Its
figures set the budgets above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak forward drop (mV)
     - Forward current (uA)
     - Reverse current (nA)
     - Ratio (decades)
     - Input conductance (uS)
     - Input capacitance (fF)
   * - typ
     - 556.7
     - 14.91
     - 0.151
     - 4.99
     - 72.0
     - 46.4
   * - slow
     - 611.2
     - 12.77
     - 0.0038
     - 6.53
     - 58.7
     - 45.0
   * - fast
     - 485.4
     - 17.60
     - 12.0
     - 3.17
     - 91.4
     - 48.3

The slow and fast lines come from a run made before the last edit to the
bench's measurement, which moved the typical line by at most 0.02.

3 Detector crossings
====================

The detector's static thresholds at the crossings below come from the
pgood_static bench (0.1 V/ms) with nominal devices, on the schematic of
the reference split of R25: ``signoff sim crossings/crossings.toml
pgood_static --samples 0`` at ss_cold_low with ``--at temp=-20``, at
ff_hot_high with ``--at temp=85`` and at sf and fs with ``--at
temp=25``, and ``signoff sim signoff/fanrect.toml pgood_static
--samples 0`` at slow with ``--at temp=85`` and at fast with ``--at
temp=-20``. The pgood bench's 18 V/ms sweep reads the falling threshold
about 0.04 V lower.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rising (V)
     - Falling (V)
   * - ss, -20 C, low rhigh and cap
     - 1.382
     - 1.044
   * - ff, 85 C, high rhigh and cap
     - 1.336
     - 0.964
   * - ss, 85 C, high rhigh and cap
     - 1.476
     - 1.078
   * - ff, -20 C, low rhigh and cap
     - 1.243
     - 0.929
   * - sf, 25 C
     - 1.385
     - 1.033
   * - fs, 25 C
     - 1.317
     - 0.976

In 30 mismatch samples at ss, tt and ff at -20 and 85 C the falling
threshold lies at 0.865 to 1.137 V and the rising one at 1.183 to
1.539 V (doc/crossings.rst, section 2).

4 Runs
======

The results in section 1 come from these runs, all on the schematic:

- `signoff run signoff/fanrect.toml` in the CI run of commit e932a87 on a
  clean clone, every row at the typical, slow and fast corners, with 30
  mismatch samples a corner for the PGOOD rows and 100 for mc_sens.
- `signoff sim signoff/fanrect.toml wake --corner slow` after the wake
  preset was moved to a bench source (213 cycles).
- Copies of the design with the main bench's preset at 1.25 and 1.35 V
  (slow), and with 1 pF added on PGOOD in the harvest bench (sens at the
  three corners).
- The stage bench (`make stage`) at the three corners.

The third review's results (section 1.2) come from the clean-clone CI
run of commit fc53783 (16.2 minutes on 8 cores), from the ``signoff sim`` runs that
doc/design_failures.rst names in sections 3.18 to 3.22, 8 and 9, and from
doc/records/match.rst and doc/records/tolerance.rst.

R24's results come from the ``signoff sim`` runs that
doc/design_failures.rst names in sections 3.23 to 3.25, and R25's and
section 3's from the pgood_static runs named in section 3 and in
doc/design_failures.rst, 2.11. The crossings of the other blocks are in
doc/crossings.rst.
