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
       per-stage loss moves by 2 % (design failures 7.1).
   * - R13
     - Benches below the top level lose the well junctions, and the
       stage reads about 8 % high.
     - major
     - fanrect_stage_wells and fanrect_wells beside every drawn stage or
       core, checked by python3 -m fanrect.wells.
     - make wells in the CI run of commit 6fb5077: 6 wells with one
       junction each in every harvest run, 2 in each model stage fit, 6
       in each model core run, 8 in the stage run.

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

The detector's thresholds were also taken from DC sweeps with nominal
devices at the crossings below, outside sign-off. The transient falling
threshold of the pgood bench lies about 0.04 V below the DC value.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rising (V)
     - Falling (V)
   * - ss, -20 C, low rhigh and cap
     - 1.385
     - 1.11
   * - ff, 85 C, high rhigh and cap
     - 1.34
     - 1.04
   * - ss, 85 C, high rhigh and cap
     - 1.48
     - 1.155
   * - ff, -20 C, low rhigh and cap
     - 1.245
     - 0.99
   * - sf, 25 C
     - 1.39
     - 1.10
   * - fs, 25 C
     - 1.32
     - 1.04

The falling threshold at ss, 85 C leaves about 45 mV to the 1.20 V limit
before mismatch, so that crossing needs a mismatch run before the
corners count as closed.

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
- The stage bench (`make stage`) at the three corners, and the
  detector's DC sweeps at the crossings ss and ff at both temperature
  ends, sf and fs, in the detector's own scratch decks.

The crossings of the other blocks and the extracted core were not run.
