..
   ----------------------------------------------------------------------
   datasheet.rst  fanrect harvester macro datasheet
   ----------------------------------------------------------------------

==========================================
fanrect RF energy harvester, IHP SG13G2
==========================================

1 Description
=============

fanrect is a hard macro that turns a 915 MHz reader field into a stored
supply for a sensor-tag power-management chip. A 50 ohm source drives the
RF pin through an external L-match. A three-stage Dickson rectifier of six
body-switched sg13_lv PMOS diodes charges a 20 pF on-chip storage node
(VSTORE). A shunt limiter keeps VSTORE, and with it the thin-oxide
rectifier, in range at high input power. A power-good detector asserts
PGOOD once VSTORE is high enough, and an sg13_hv PMOS load switch then
connects VSTORE to VOUT. PD opens the switch and disconnects the
detector's divider.

Each diode is a diode-connected pass PMOS in its own n-well. Two
cross-connected selector PMOS switch that well to the higher of the
diode's two terminals, so the pass device works without body effect and
its drain-well junction never conducts. The rectifier core is drawn from
the kit's device cells and every figure of the core is taken after
extraction.

2 Pins
======

The macro's pins are listed below. Logic levels of PD and PGOOD are
referred to VSTORE.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - RF
     - input
     - Rectifier input behind the external L-match. The match's shunt
       inductor is its DC path to VSS.
   * - VSTORE
     - inout
     - Storage node, 0.8 to 3.0 V, with 20 pF on chip. An external
       storage capacitor may be added.
   * - VOUT
     - output
     - Switched load output.
   * - PD
     - input
     - Power-down, active high. A bleed returns a released pin low, so
       an unpowered controller leaves the macro running. The release
       time grows with the load on the pin, and with 0.2 pF there it
       exceeds 5 us at slow (failing).
   * - PGOOD
     - output
     - High from the rising threshold down to the falling threshold,
       and forced low by PD.
   * - VSS
     - ground
     - Substrate and return.

3 Blocks
========

Every block is one hand-written ngspice subcircuit in ``spice/``. The
table gives each block and its content.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Content
   * - fanrect_stage
     - Two body-switched diodes (pass PMOS 32/0.3 um in 8 fingers), a
       1.54 pF pump and a 1.01 pF hold cap_cmim. Drawn.
   * - fanrect_rectifier
     - Three stages in one orientation, with stage 1's middle node (mid1)
       and the six wells as ports. Drawn, 99.6 x 76.6 um.
   * - fanrect_wells
     - The well-to-substrate junctions of the six drawn wells, beside the
       core.
   * - fanrect_store
     - 20.2 pF of cap_cmim.
   * - fanrect_limiter
     - Matched four-diode sense with a threshold-difference trip stage
       (2 um long pair and mirrors), a droop follower that lifts the
       divider by a ninth of the gate, a 337 fF lead on the hv mirror and
       150 fF of feed-forward, driving a 24/0.5 um sg13_hv shunt with
       520 ohm source degeneration. The sense also gives an early trip
       (detune) for the RF regulator's VSTORE input.
   * - fanrect_regulator
     - RF regulator on stage 1's forward drop, with 0.49 pF of cap_cmim
       from RF to a pair of sg13_hv switches. Designed, not placed in
       the macro (section 8).
   * - fanrect_pgood
     - PD header, 5 Mohm rhigh and rppd divider, current comparator with
       hysteresis and a falling-edge boost, NOR output, PD keeper and
       bleed.
   * - fanrect_switch
     - sg13_hv PD inverter and NAND driving a 40/0.45 um sg13_hv PMOS
       pass switch.

4 Operating conditions
======================

The macro works over the conditions below. Every row of section 5 is
taken at 915 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - Available input power from the 50 ohm source
     - -12
     - 0
     - dBm
   * - Frequency
     - 902
     - 928
     - MHz
   * - Temperature
     - -20
     - 85
     - C
   * - VSTORE
     - 0.8
     - 3.0
     - V
   * - Load on VOUT (rows main and startup)
     - 120
     -
     - kohm
   * - Capacitance on VOUT without an external store (rows main and
       startup)
     -
     - 10
     - fF

The switch shares the store's charge with any load capacitance as it
closes, and with 50 pF on VOUT and the on-chip store alone PGOOD falls
again at slow (failing), so a larger load capacitance needs an external
store.

The corners of section 5 are the kit's process corners with the
resistor and capacitor corners that make each one worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - rhigh, cap_cmim
   * - typ
     - tt
     - 25 C
     - typical
   * - slow
     - ss
     - -20 C
     - wcs
   * - fast
     - ff
     - 85 C
     - bcs

5 Electrical characteristics
============================

The table gives every row of the specification and of the project's own
configuration, with its limit and the worst figure over the typ, slow
and fast corners. Every figure but stress, regulator_step and the two
regulator block rows comes from the clean-clone CI run of commit 3a4cec5
(``make test``, which runs ``signoff run`` on both configurations), with
30 fixed-seed mismatch samples a corner where a row asks for them. In
that run no stress run and neither regulator_step run from rest at typ
and slow finished within its bench's time (6 and 8 minutes); their
figures come from the same decks at that commit, run by ngspice without
a time limit, and regulator_step's other four from the CI run. The
regulator rows come from ``signoff sim`` of their benches on the revised
block of commit b00ab5a. "Extracted" marks the drawn core after
extraction, with the other blocks from their schematics. "Schematic"
marks a block bench of the detector or the limiter alone, and "regulator
block" the RF regulator's schematic on a reduced deck with the extracted
stage.

.. list-table::
   :header-rows: 1
   :widths: 20 18 16 26 10

   * - Row
     - Limit
     - Worst figure
     - Corner and source
     - Status
   * - load (1.30 V, -10 dBm, switch closed)
     - at least 10.8 uA
     - 11.86 uA
     - slow, extracted
     - met
   * - sens (1.60 V, -12 dBm, switch open)
     - at least 1.0 uA
     - 3.72 uA
     - slow, extracted
     - met
   * - pgood_rise
     - 1.15 to 1.60 V
     - 1.315 to 1.470 V
     - 90 samples, schematic
     - met
   * - pgood_rise_nominal
     - 1.15 to 1.60 V
     - 1.362 to 1.401 V
     - three corners, schematic
     - met
   * - pgood_fall
     - 0.80 to 1.20 V
     - 0.852 to 1.065 V
     - 90 samples, schematic
     - met
   * - pgood_fall_hot (0.1 V/ms sweep)
     - 0.80 to 1.20 V
     - 1.019 to 1.137 V
     - ss at 85 C, 30 samples, schematic
     - met
   * - pgood_hyst
     - at least 150 mV
     - 368 mV
     - slow, schematic
     - met
   * - wake (PD released on a settled 1.65 V store, -10 dBm)
     - at most 500 cycles
     - 242 cycles
     - fast, extracted
     - met
   * - stress (0 dBm, unloaded, settled)
     - at most 1.32 V
     - 1.706 V
     - slow, extracted
     - missed
   * - pd_leak (1.5 V, 85 C)
     - at most 200 nA
     - 34.7 nA
     - fast, extracted
     - met
   * - iq (1.5 V, no RF)
     - at most 1000 nA
     - 353 nA
     - typ, extracted
     - met
   * - main_typ (120 kohm on VOUT)
     - at least 1.30 V
     - 1.466 V
     - typ, extracted
     - met
   * - main
     - at least 1.30 V
     - 1.345 V
     - slow, extracted
     - met
   * - startup
     - at most 4000 cycles
     - 2868 cycles
     - slow, extracted
     - met
   * - limiter_pm (on-chip store alone)
     - at least 45 deg
     - 85.4 deg
     - fast, 10 uA, schematic
     - met
   * - limiter_pm_store (1 nF to 10 uF outside)
     - at least 45 deg
     - 49.9 deg
     - typ, 1 nF, 10 uA, schematic
     - met
   * - limiter_ring (10 uA through 200 kohm, kicked)
     - at most 0.1
     - 0.00093
     - slow, 1 uF, schematic
     - met
   * - model_agreement
     - at most 10 %
     - 3.50 %
     - fast, model against extracted
     - met
   * - pce (stretch)
     - at least 30 %
     - 17.8 %
     - typ, extracted
     - missed
   * - mc_sens (stretch)
     - at least 0.95
     - 0 of 100
     - slow, -20 C, extracted
     - missed
   * - pgood_edges
     - 0
     - 0
     - 90 samples, schematic
     - met
   * - startup_edges
     - 0
     - 0
     - every corner, extracted
     - met
   * - pd_release (driver released, no load on PD)
     - at most 5 us
     - 1.28 us
     - slow, extracted
     - met
   * - collapse (detector settled at 1.5 V)
     - 0.80 to 1.20 V
     - 0.887 to 0.966 V
     - fast and typ, extracted
     - met
   * - collapse_open, collapse_edges
     - switch open, 0 edges
     - open, 0
     - every corner, extracted
     - met
   * - clamp_leak (1.60 V)
     - at most 50 nA
     - 32.5 nA
     - fast, 90 samples, schematic
     - met
   * - clamp_level (0.5 mA)
     - 1.60 to 1.95 V
     - 1.769 to 1.902 V
     - 90 samples, schematic
     - met
   * - overvolt (3.0 V, no RF)
     - at most 3.0 mA
     - 2.48 mA
     - fast, extracted
     - met
   * - stage_drop2 (diode 1 less diode 2)
     - at most 82 mV
     - 77.3 mV
     - slow, extracted stage
     - met
   * - stress_held (1.75, 1.80, 3.0 V held, 0 dBm)
     - at most 1.32 V
     - 1.901 V
     - slow, 3.0 V, extracted
     - missed
   * - regulator_step (0 dBm restored or from rest)
     - at most 1.32 V
     - 1.706 V
     - slow, from rest, extracted
     - missed
   * - regulator_trip (1.30 and 1.75 V)
     - 20 to 45 mV
     - 22.2 to 43.1 mV
     - three corners, regulator block
     - met
   * - regulator_sense
     - at most 2 cycles
     - no figure (held value moves 2.4 to 16.6 mV for a 45 mV step)
     - every corner, regulator block
     - missed
   * - core_load (core alone)
     - at least 10.8 uA
     - 12.04 uA
     - slow, extracted
     - met

The typical corner gives 13.68 uA at the load point, 17.8 % of the
available power, and 5.24 uA at the sensitivity point. On a 0.1 V/ms
sweep, in 30 mismatch samples at tt, ss and ff at -20 and 85 C, PGOOD
rises at 1.183 to 1.539 V and falls at 0.865 to 1.137 V
(doc/crossings.rst, section 2). After a start from an empty store the
falling-edge boost does not act, so when 120 kohm drains the on-chip
store PGOOD falls below 0.80 V at slow (failing). From a store charged
within nanoseconds with the other nodes at rest, the shunt conducts
while the limiter's sense settles, and at ss and 85 C the switch closes
after more than 500 cycles (failing). The cases marked failing in this
datasheet were not run here: their figures come from the reports that
added them, and no bench of the project repeats those conditions yet.
Over the corners and 30 mismatch samples a corner the limiter clamps at
1.769 to 1.902 V at 0.5 mA and draws 32.5 nA or less at 1.60 V. The
clamp droops by about 0.11 V from 1 uA to 0.5 mA. Its loop keeps at
least 49.9 deg of
phase margin from 10 to 500 uA with the on-chip store alone or with
1 nF to 10 uF outside (limiter_pm and limiter_pm_store), and a kick of
its feed with 10 nF to 1 uF outside dies away (limiter_ring). At the
corner crossings the smallest margin is 49.8 deg, and in 30 mismatch
samples a corner at 10 and 100 uA it is 48.4 deg (doc/crossings.rst). The core passes the kit's
DRC with zero errors and LVS in the same run, and the three planted
faults (PGOOD tap, selector gate, well contact) are caught.

6 Typical curves
================

The curves below come from ``make plots``, which runs the harvest and
stress benches on the extracted core at three corners and draws the
model's lines beside them (fanrect/plots.py). The committed plots were
drawn from the same sweeps run by ``signoff sim`` at commit 10361b9,
before the make target existed. The harvest and rectifier netlists have
not changed since. The stress bench now runs 2400 cycles and the limiter
has the long-pair sense, and the device-voltage curve was not drawn
again, because the RF regulator that it would show is not placed.

.. figure:: pce.png
   :width: 70 %

   PCE from the available power against input power, VSTORE held at
   1.30 V and the switch closed. Lines are the model's, points the
   extracted core's.

.. figure:: store_current.png
   :width: 70 %

   Current into the held store against VSTORE at -10 dBm, switch open.
   Above the clamp level the limiter drains the store (points at 1.8 V
   at typ and slow lie at about -0.85 mA, off the scale).

.. figure:: wake.png
   :width: 90 %

   Wake-up records of the model at typ and -10 dBm, from rest, with
   120 kohm on VOUT once PGOOD rises. The model raises PGOOD about 30 %
   early at slow (section 8).

.. figure:: device_voltage.png
   :width: 70 %

   Largest voltage between two terminals of a rectifier device during an
   800-cycle start from an empty store, VOUT open, with the
   storage-node limiter alone. At -12 and -8 dBm the store has not
   reached its final level within the run. The 800-cycle runs end
   before the store's peak.

7 Matching network
==================

The external L-match is a series capacitor C_S from the source to RF
and a shunt inductor L_P from RF to VSS. The values were chosen once on
the extracted core with the limiter in place, at typ, -10 dBm and
VSTORE held at 1.30 V, and are frozen for every corner and power level.
A search for the highest lowest load current over slow, typ and fast at
902, 915 and 928 MHz (``make match``, doc/records/match.rst, extracted
core, no RF regulator) kept the same values on a 0.01 pF and 1 nH grid.
Their lowest load current is 11.26 uA, at slow and 928 MHz.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - C_S
     - 0.39 pF
     - 5 % tolerance or better
   * - L_P
     - 51 nH
     - 2 % tolerance or better, Q = 30 at 915 MHz (9.773 ohm in series)

The network Q is near 13, so the load current depends on both elements.
The table gives the load current (1.30 V, -10 dBm, switch closed) and
the sensitivity current (1.60 V, -12 dBm, switch open) at slow and
915 MHz with one element off at a time, from ``make tolerance``
(doc/records/tolerance.rst, extracted core, storage-node limiter only,
no RF regulator). The rows load and sens ask for at least 10.8 uA and
1.0 uA. Both rows hold with either element 2 % off. C_S may also be 5 %
off, which leaves 1.4 % of margin on load when it is high, while L_P
5 % off either way loses the load row.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Load at slow (uA)
     - Sens at slow (uA)
   * - both nominal
     - 0.39 pF, 51 nH
     - 11.85
     - 3.71
   * - C_S -5 %
     - 0.3705 pF
     - 11.32
     - 3.07
   * - C_S -2 %
     - 0.3822 pF
     - 11.83
     - 3.65
   * - C_S +2 %
     - 0.3978 pF
     - 11.64
     - 3.52
   * - C_S +5 %
     - 0.4095 pF
     - 10.95
     - 2.91
   * - L_P -5 %
     - 48.45 nH
     - 10.04
     - 1.59
   * - L_P -2 %
     - 49.98 nH
     - 11.63
     - 3.28
   * - L_P +2 %
     - 52.02 nH
     - 11.53
     - 3.57
   * - L_P +5 %
     - 53.55 nH
     - 10.20
     - 2.56

The band edges need a tighter match than the rows at 915 MHz. On the
grid of ``make match``, 1 nH (2 %) off on L_P or 0.01 pF (2.6 %) off on
C_S takes the slow load current at 902 or 928 MHz to 10.27 to 10.56 uA,
under the 10.8 uA of the load row.

A board parasitic at RF acts like a larger C_S. About 10 fF at RF moves
the best L_P by 1 nH.

8 Behaviour at high input power
===============================

Above about -5 dBm the voltage across the rectifier's devices is set by
the RF peak and the forward drop of the pass devices. Stage 1's pass
device drops 0.72 to 0.85 V at the 0 dBm peak current (regulator_step
bench before the drop, fast to slow), and stage 3's output diode runs
higher. The limiter bounds VSTORE at its
clamp level, but a storage-node clamp cannot bound the device voltage
during the climb at 0 dBm, and the stress row (at most 1.32 V over a
settled 2400-cycle run) is missed. The store overshoots to 2.34, 2.44
and 2.21 V (typ, slow, fast) and settles at 2.04, 2.16 and 1.93 V, where
the limiter's droop holds it, and the figure is 1.624, 1.706 and
1.516 V. With VSTORE held by an
external store at 1.75, 1.80 and 3.0 V (stress_held) the figure is 1.35
to 1.90 V, and a field dropped to -20 dBm for 2 us and restored
(regulator_step) gives 1.49 to 1.67 V.

An RF regulator that watches stage 1's forward drop through a replica of
its pass device and detunes the match through 0.49 pF of cap_cmim is
designed (spice/fanrect_regulator.spice). Placed in the macro on a
scratch branch, its third form held stress_held at 0.82 to 1.30 V at
every corner and level but fast at 1.75 V (1.349 V), but it missed its
trip window and its sense speed, did not settle the stress run at typ,
and took 7 % of the load current at typ with the match unchanged. The
revised fourth form meets the trip window at the three corners without
mismatch, but not over mismatch, and its held value is still slow.
Placed on a branch, it held stress_held at 0.82 to 1.31 V at every
corner and level, but it raised the limiter's current at 1.60 V above
50 nA in 10 of 90 mismatch samples, took 4 to 6 % of the load current
after a new match, and missed regulator_step and stress. It is therefore
not placed (section 11). Unloaded, the largest device voltage also
exceeds 1.32 V at -5 and -7 dBm (failing), so no input level is given as
safe for the rectifier until the regulator is in place.

With VSTORE held above the clamp by an external store, the limiter
draws 2.1 to 2.5 mA at 3.0 V without RF (row overvolt, at most 3.0 mA).

9 Model
=======

``python3 -m fanrect.model --pin -12 --cstore 1e-6`` prints a wake-up
record and a PCE sweep from -20 to 0 dBm for any external storage
capacitor. The model follows the N-stage law of New Analysis and Design
of a RF Rectifier for RFID and Implantable Devices (section 2), with
saturation current and per-stage loss fitted from single-stage runs of
the extracted stage at each corner, and the L-match as a scikit-rf
network with Q = 30. Its current at 1.30 V and -10 dBm lies within
3.5 % of the extracted core's at every corner (row
model_agreement, at most 10 %). The model carries the rest of the macro
as its idle current and the limiter's DC curve. Its start-up from rest
reads about 30 % short at slow. The limiter draws about 1.3 uA on a
fast VSTORE ramp, and the rest of the gap was not traced.
The README gives the fits.

10 Layout
=========

The rectifier core is drawn by ``layout/rectifier.py`` from the kit's
device cells. It passes the kit's DRC with zero errors, matches its
schematic in LVS, and is extracted (parasitic capacitance) for every
whole-macro bench. ``layout/rules.py`` also measures LU.b and the
wide-metal spacing rules on it. The kit's extraction leaves out the
well-to-substrate junctions, so the six wells are ports of the core and
their junctions are placed beside it in fanrect_wells with the drawn
wells' area and perimeter.

.. figure:: rectifier_layout.png
   :width: 70 %

   Rectifier core, 99.6 x 76.6 um, three stages in one orientation.

11 Open items
=============

The items below stand in ``signoff/pending`` and every sign-off run
prints them.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - stress
     - Missed. 1.706 V at slow against at most 1.32 V at 0 dBm over a
       settled 2400-cycle run (section 8). Three forms of the RF regulator on stage 1's forward
       drop were recorded, and none is placed.
   * - stress_held
     - Missed. 1.35 to 1.90 V with VSTORE held at 1.75, 1.80 and 3.0 V
       and 0 dBm.
   * - regulator_step
     - Missed. 1.49 to 1.67 V as a 0 dBm field returns after 2 us at
       -20 dBm, or comes up on empty nodes.
   * - regulator_sense
     - Missed on the regulator block. The held value follows under half
       of a step in the depth, so no settling figure is given.
   * - RF regulator
     - Designed, not placed in the macro. Its trip meets the window
       without mismatch, but 8 to 11 of 30 mismatch samples a corner do
       not trip, and five crossings at 1.75 V do not trip. Placed, it
       breaks clamp_leak in mismatch and costs 4 to 6 % of load. The
       match chosen with it in place is not built.
   * - Shunt sense form
     - The limiter senses VSTORE with a matched four-diode divider,
       not with a diode stack into rhigh as the specification describes.
       The divider form meets both clamp rows in mismatch.
   * - Well undershoot
     - A full-amplitude 0 dBm start on empty nodes pulls each stage's
       first well about 0.18 V below the substrate.
   * - Well junctions
     - The kit's extraction gives no well junction, and signoff refuses
       the kit's well diode. The junctions are placed beside the core as
       isolbox devices and counted by ``make wells``.
   * - pce (stretch)
     - 17.8 % at typ against 30 %.
   * - mc_sens (stretch)
     - 0 of 100 samples against 95.
