..
   ----------------------------------------------------------------------
   design_failures.rst  design failures met and their fixes
   ----------------------------------------------------------------------

=======================
fanrect design failures
=======================

Each note gives a failure seen in simulation, its cause and the fix that
the design now carries. Figures are from the schematic unless a note
names the extracted core or stage.

1 Rectifier
===========

1.1 Pass device wired backwards
-------------------------------

The first draft of fanrect_stage had the pass PMOS's drain and source
exchanged, so the device was not the diode-connected pass that the
architecture calls for. The source is now at the anode, and the gate and
drain are at the cathode.

1.2 Well junction model refused
-------------------------------

The n-well-to-substrate junction was first written as the kit's ddnwpsub
diode. The sign-off tool does not accept ddnwpsub as a kit device
("no .subckt ddnwpsub"). Each well is now an isolbox with its isolated
p-well pin tied to the well, which shorts the inner junction and leaves
the same ddnwpsub junction from the well to the substrate.

1.3 Stage bench read the wrong current
--------------------------------------

The held output source of the stage under test also fed the next stage,
so the bench read a net current near zero. A zero-volt sense source now
sits between the stage and its held node, and the sign of the RF probe
current was corrected.

1.4 Detector presets lost in the harvest bench
----------------------------------------------

With .nodeset on PGOOD and the Schmitt output, the operating point of the
harvest bench failed and ngspice fell back to a transient operating
point. That left PGOOD low and VOUT at 0.76 V, so the switch state moved
inside the window. The presets are now given with .ic, which holds them
through the operating point.

1.5 Limiter shunt left on at the slow corner
--------------------------------------------

The operating point of the rectifier with the limiter needed more than
ngspice's default 100 iterations at the slow corner in the sensitivity
run. The transient fallback left the shunt on, and the store drew
-618 uA. The configuration now raises itl1 to 1000 for every bench.

2 Power-good detector
=====================

2.1 CMOS Schmitt read the tap as high
-------------------------------------

A plain CMOS Schmitt inverter on the tap of a divider with a diode at
its foot read high at every VSTORE, at tap ratios of 0.4, 0.6 and 0.8.
The tap never falls below the foot voltage, about one NMOS threshold,
which lies above the inverter's switching point of about half VSTORE.
The Schmitt stage now compares the tap device's current with copies of
the foot current.

2.2 False PGOOD from a starved mirror
-------------------------------------

The first current comparator took its reference through the PMOS mirror,
which runs out of headroom at low VSTORE, and PGOOD read high below
0.68 V at the slow corner. The tap signal now goes through the mirror and
the reference is taken as direct NMOS copies, so a starved mirror can
only weaken the signal.

2.3 Rising threshold spread over the resistor corners
-----------------------------------------------------

With an all-rhigh divider the rising threshold spread from 1.215 V (slow)
to 1.54 V (fast). It moved by 0.165 V at 85 C and by 0.105 V at the
low-resistance corner. Half of the lower leg is now rppd, whose opposite
temperature coefficient cancels the comparator's drift, and the rising
threshold lies at 1.315 to 1.32 V over the three corners in DC sweeps.

2.4 Slow wake from large devices
--------------------------------

Large devices chosen for matching put 0.8 pF on the mirror node and
0.3 pF on the tap, and the wake took 2500 cycles. The devices were made
smaller.

2.5 Slow wake from balanced divider capacitors
----------------------------------------------

Speed-up capacitors sized to C_top R_top = C_bottom R_bottom gave a wake
of 736 to 1300 cycles. The foot diode absorbs the capacitive step, and
the tap then recovers only at the divider's own time constant. The lower
capacitor is now 0.6 pF and the upper one 0.29 pF. A PD release at
1.30 V still gives no false PGOOD at the three corners.

2.6 False PGOOD during a VSTORE ramp below 0.52 V
-------------------------------------------------

The ramp bench showed PGOOD high at VSTORE from 0.30 to 0.52 V. The
header is off below about 0.5 V and the gates are too slow to follow
the ramp, so the outputs rest near half VSTORE. PGOOD is now a NOR of
the Schmitt output and the inverted divider top, with 38 fF from PGOOD
to VSS to hold it low below about 0.45 V.

2.7 Mismatch spread of the thresholds
-------------------------------------

The first sizes gave a mismatch sigma of 51 mV on the rising and 61 mV
on the falling threshold at typical, and 2 of 30 falling thresholds at
0.785 V. The foot and reference devices are now 2 um long, the mirror
3 by 3 um, and the hysteresis smaller, which gives 27 and 32 mV.

2.8 Time-step stall at a PGOOD edge
-----------------------------------

About one pgood run in twenty stopped with "timestep too small" on node
top at a PGOOD edge, with the upper rhigh segment's model implicated.
Tighter tolerances, trapezoidal integration and several circuit changes
only moved the stall to other samples. The pgood bench now caps the step
at 20 ns and carries the storage capacitor on VSTORE. After the reference
split of 2.11 one run in 90 stalled again with the cap alone, so the bench
also holds the integration to first order (maxord=1), which moved that
sample's figures by under 0.2 mV against a 10 ns cap. The pgood_static
bench holds its 1 us steps to first order with trtol=1 for the same
stall.

2.9 PGOOD late on a fast collapse
---------------------------------

In the collapse bench (a 1.5 V store drained into 120 kohm through the
switch, 0.38 to 0.46 V/us through the falling threshold) the first cut
held PGOOD high to the end of the 4 us run (0.51 V) at typ and slow, and the switch opened
only once its gate drive ran out near 0.6 V. At fast PGOOD fell at
0.586 V. The comparator node cmp (about 12 fF) slews on the difference
of two currents of a few nA, and that difference grows by only about
0.6 nA for each 10 mV of VSTORE past the threshold, so the node needs
microseconds to cross the inverter. The speed-up capacitors also draw
about 60 nA from the foot during the fall, which halves both comparator
currents. The lag grows with about the square root of the slew, and
even the pgood sweep (0.018 V/us) reads 44 to 71 mV below a fall at
0.0004 V/us, which gave 1.074 V (typ), 1.106 V (slow) and 1.019 V (fast).

The detector now has a falling-edge boost: 74 fF from VSTORE through an
NMOS follower, whose gate is the foot, pulls cmp down while VSTORE
falls, and a diode returns the follower's source after a rise. No
current flows at rest, so iq, pd_leak and the rising threshold are
unchanged. With 96 fF the fall at ff_hot_high came at 1.075 V, above
the 1.037 V of a 0.0004 V/us fall there. With 74 fF no corner falls
above that slow-fall level for loads from 30 kohm to 960 kohm. Doubling
every comparator device as well lowered the fall to 0.69 to 0.88 V over
the seven corners, because the node capacitance grew with the currents.
The table gives the collapse figures at 120 kohm on the schematic. The
first-cut and 74 fF columns come from signoff sim, the others from the
same decks run by hand in ngspice.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut (V)
     - 54 fF (V)
     - 74 fF (V)
     - 96 fF (V)
   * - typ
     - no fall
     - 0.915
     - 0.988
     - 1.036
   * - slow
     - no fall
     - 0.888
     - 0.962
     - 1.007
   * - fast
     - 0.586
     - 0.873
     - 0.939
     - 0.999

2.10 Boost node left floating under PD
--------------------------------------

With PD asserted the foot is at VSS and the boost node fb has no DC path
but leakage. At the slow corner the wake bench's operating point then
failed, ngspice fell back to a transient operating point, the limiter
started tripped, VSTORE fell from 1.65 V to 0.7 V and PGOOD never rose.
The wake and release benches now give Newton a start at fb (section 4.6).

2.11 Falling threshold high at ss and 85 C
------------------------------------------

The reference split (xref 7 um, xrefhys 6 um) was set on the pgood
bench, whose 18 V/ms sweep reads the falling edge 34 to 47 mV below the
static threshold, at the three corners, which pair ss with -20 C and ff
with 85 C. The static threshold rises with temperature at every process
corner, so with nominal devices it spanned 0.991 V (ff, -20 C) to
1.157 V (ss, 85 C) on a 0.1 V/ms sweep, centred 74 mV above the middle
of 0.80 to 1.20 V. With a sigma of 27 mV there, samples 23 and 4 of 30
at ss and 85 C fell at 1.218 and 1.204 V (``signoff sim
signoff/fanrect.toml pgood_static``, row pgood_fall_hot, schematic).

The cause is the split, not the sense: the mismatch sigma (26 to 31 mV
over the six process and temperature ends) and the rising threshold were
within their budgets. The legs now take 5.8 and 7.2 um, the same 13 um in
all, so the rising threshold moved by under 1 mV and the falling one by
62 to 80 mV. The splits 6/7 and 5.5/7.5 um put the nominal falling
threshold at 0.940 to 1.092 V and 0.912 to 1.056 V; 5.8/7.2 um gives
0.929 to 1.078 V, the most even margin to both limits. In 30 samples at
each of ss, tt and ff at -20 and 85 C (``signoff sim
signoff/fanrect.toml pgood_static --corner typ,slow,fast --at
temp=-20,85``) the falling threshold lies at 0.865 to 1.137 V, the rising
one at 1.183 to 1.539 V and the hysteresis at 281.8 mV or more. The larger
hysteresis lowers the collapse figure at fast from 0.936 to 0.887 V
(collapse bench, extracted core, clean-clone CI run of commit 3a4cec5).

3 Limiter
=========

3.1 Divider lost in the minimum conductance
-------------------------------------------

A divider of nine hv PMOS diodes ran at femtoamperes at ss, -20 C, where
ngspice's minimum conductance swamped it, and the solver found a false
trip at 1.07 V. The divider is now four lv PMOS diodes at picoamperes,
and a tail-biased pair compares two of its taps.

3.2 Shunt on through a five-transistor comparator
-------------------------------------------------

A five-transistor comparator leaked 0.8 uA at ff, 85 C and 1.6 V, because
its low output rests at the tail node (0.2 to 0.4 V) and the shunt
conducted. The comparator is now symmetric, with an NMOS output mirror.

3.3 No trip below 2.2 V
-----------------------

With taps at 0.6 and 0.4 of VSTORE, body effect at the raised tail node
widened the hv to lv gate-voltage difference, and the limiter did not
trip below 2.2 V. The taps are now at VSTORE / 2 and VSTORE / 4, and the
trip is set by the width ratio of the pair.

3.4 Taps lagging on fast edges
------------------------------

The gate loads on the divider taps made them lag by 17 % on fast edges,
and VSTORE ran to 2.3 V at power-up. A 150 fF cap_cmim now sits across
each diode, with a balancing capacitor on the middle tap and a smaller
tail gate.

3.5 Start stalled at -10 dBm
----------------------------

A cold start at -10 dBm stalled at 0.9 to 1.1 V, because the feed-forward
capacitor lifted the shunt gate while the comparator had too little
headroom to hold it down. A power-up boost of the tail was added, the
feed-forward capacitor was cut from 54 to 24 fF, and the pull-down
mirror is now 1:2.

3.6 Phase margin at fast and 10 uA
----------------------------------

A 1:4 pull-down mirror with the smaller feed-forward capacitor moved the
loop zero up, and the phase margin at fast and 10 uA fell to 42 deg. The
mirror is now 1:2 and the pair resized, which gives 53 deg. Halving the
tail instead raised the power-up peak of VSTORE by 0.15 to 0.2 V and was
reverted.

3.7 Stress row missed after three attempts
------------------------------------------

The stress row is missed at 1.480 V (slow), 1.541 V (typ) and 1.536 V
(fast). Each diode sees about the stage voltage plus its forward drop,
and the forward drop at the 0 dBm peak current is 0.85 to 0.93 V, well
above the 0.55 to 0.7 V of the plan. With VSTORE held by an ideal source
at 1.60 V, the lowest clamp that the sensitivity row allows, the slow
corner still reaches 1.402 V, so no change of the clamp alone can meet
the row. At typ and fast VSTORE also overshoots its DC clamp by 0.33 to
0.40 V during the 0 dBm climb. Three attempts were simulated on the
schematic in a copy of the design, and none meets the row:

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow (V)
     - typ (V)
     - fast (V)
     - Cost seen
   * - Design as it stands
     - 1.480
     - 1.541
     - 1.536
     -
   * - 1: limiter knee lowered (pair 0.9 to 1.6 um), feed-forward cap
       24 to 49 fF, power-up boost 10x to 2x
     - 1.392
     - 1.445
     - 1.491
     - start-up at slow 3907 cycles against 4000
   * - 2: pass devices twice as wide, match re-chosen at typical
       (0.42 pF, 45.7 nH)
     - 1.411
     - 1.473
     - 1.469
     - load at slow 12.36 uA
   * - 3: hold capacitors 1.01 to 3.0 pF
     - 1.451
     - 1.501
     - 1.485
     -
   * - 1 and 3 together
     - 1.359
     - 1.415
     - 1.453
     - load at slow 12.58 uA

The sensitivity figures of these attempts came from the harvest bench
before its chain preset (section 4.2) and are not valid, so none of the
attempts was taken into the design. The row stays open with its best
figure, and a shunt at the RF pin, which would change the architecture,
was not simulated.

3.8 Set point from summed thresholds
------------------------------------

The regulator's set point must lie from 1.15 to 1.24 V at every corner.
Any sum of device thresholds that reaches 1.2 V spreads far more than
that. At 5 to 10 nA the hv NMOS needs 0.38 to 0.60 V, the hv PMOS 0.48
to 0.73 V and the lv PMOS 0.19 to 0.37 V (fast to slow, scratch operating
points), so a stack of two such drops spreads by about 0.5 V. Only the
difference between an hv and an lv NMOS at one current stays flat (0.343
to 0.362 V with both sources at VSS).

3.9 Threshold difference with a raised source
---------------------------------------------

A servo that compared taps of a VSTORE-referenced diode string with an
hv-lv pair failed, because the pair's common source follows the taps.
The hv-lv difference grows with the source-bulk voltage, from 0.37 V at
0 V to 0.62 V at 1.8 V (typical, 5 nA), which would move the set point
by several hundred millivolts over the VSTORE range. The regulator now
generates a ground-referenced difference z (the lv source lifted to z),
which is 0.328 to 0.334 V over the three corners, and transfers 3 z to
VSTORE with two matched diode strings that carry the same current.

3.10 Operating point lost on the detector drain
-----------------------------------------------

With a cascode between the peak detector and its output, the node
between them was held only by two devices in subthreshold, and the
operating point of the held-store benches failed at the typical corner
(gmin and source stepping failed, transient fallback). The transient
fallback then started the run with the detector tripped. A small sink
from the servo's current copy (xml) now gives the node a DC path, and the
operating point converges.

3.11 Detector latched by the RF swing
-------------------------------------

With VSTORE held at 1.60 V and 0 dBm at the typical corner, the detector
output fell on the first field rise and did not recover. The actuator
gate stayed at 1.54 V and the watched voltage at 0.93 V, well under the
set point, for the whole 300-cycle run (scratch runs of an earlier
sizing of the same circuit). The sense node's swing is thought to couple
through the detector device into its drain, where the cascode rectifies
that charge out of the output node faster than the nanoampere pull-up
restores it. The regulator is then fully on whenever
it has once tripped, which holds the device voltage down but is not the
proportional control that the design calls for. This is open.

3.12 Servo strings too slow for a cold start
--------------------------------------------

The servo strings carry 0.2 to 2 nA (typical to fast), so the drop from
VSTORE to f builds up over microseconds. During an 800-cycle cold start
at 0 dBm the drop
stays near zero, and the set point falls back to the detector's own
threshold, which held the watched voltage at 1.06 to 1.08 V (typical)
and 1.16 V (slow) in scratch runs. This errs on the safe side for
stress. In benches that start from an operating point the drop is set
by the servo.

3.13 Storage-node shunt in the specification's form
---------------------------------------------------

A sense of two or three lv PMOS diodes from VSTORE into an rhigh
resistor, whose top and a tap of the resistor drove the threshold-
difference pair, was simulated alone with DC sweeps. Three diodes with
2 x 1500 um of rhigh clamped 0.5 mA at 1.924, 2.069 and 1.737 V
(typical, slow, fast) and drew 62, 32 and 153 nA at 1.60 V, so it misses
clamp_level at slow and clamp_leak at fast. Two diodes did not trip
below 3.0 V. A resistive sense draws close to its trip current just
below the trip, and each stacked diode adds about 0.09 V of spread over
the corners. The first cut's matched divider is kept as the sense, and
the specification's form stays open.

3.14 Stress with the RF regulator
---------------------------------

The regulator was simulated in three forms on the schematic. The first
two were scratch copies of the design, and the third is the design as
it stands. The table gives the stress figure (largest device voltage of
the 800-cycle cold start at 0 dBm).

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow (V)
     - typ (V)
     - fast (V)
   * - 1: detector and replica with an ideal drop of 1.10 V from VSTORE
       to f (scratch only)
     - not run
     - 1.081
     - not run
   * - 2: servo with two 11-diode strings (scratch)
     - 1.162
     - 1.084
     - not run
   * - 3: design as it stands (three-diode strings, note 3.12)
     - 1.140
     - 1.072
     - 0.989

The stress row is met at the three corners, but the figure comes from
the detector's own threshold (note 3.12) and not from the servo's set
point. With VSTORE held at 3.0 V (stress_held) the design reaches
1.579 V at typ, and an earlier sizing gave 1.582, 1.528 and 1.481 V
(slow, typ, fast). The drop from VSTORE to f grows with VSTORE (1.20 V at
1.5 V to 1.31 V at 3.0 V in DC runs of an earlier sizing) and the
detector needs a further 0.15 to 0.2 V of gate drive, so the set point
at 3.0 V is near 1.5 V. The stress_held row is open.

3.15 Limiter current and harvest loss at the fast corner
--------------------------------------------------------

The regulator's bias, reference and servo draw about 18 nA at 1.6 V at
the typical corner and 26 nA at the fast corner (regulator alone, DC).
With the shunt sense the limiter draws 27.6 nA at 1.60 V at typical,
within clamp_leak, but 57.5 nA at fast, above the 50 nA limit. At the
fast corner the harvest figures also drop by more than 2 % against the
first cut (load 17.061 to 16.635 uA, sensitivity 7.984 to 7.669 uA),
while the typical and slow figures stay within 1.3 %. The cause at
fast was not isolated between the regulator's load on RF and the sense
node and an early engagement. Both are open.

3.16 Regulator taken out of the macro
-------------------------------------

With the regulator of note 3.14 in the macro, the whole-macro benches on
the extracted core (signoff sim of every bench at the three corners,
without mismatch) showed three failures. The -10 dBm cold start stopped
at VSTORE = 0.93 V at every corner, because the servo strings had not
set the set point and the detector engaged at its own threshold. With no
RF and the chain's inner nodes at their leakage levels, the detector
engaged as well, and iq rose from 361 nA to 2809 nA. The wake at slow
also failed. No sizing of the servo within the 40 nA budget charges its
strings within a start-up. The regulator (spice/fanrect_regulator.spice
of commit 74c011a) was therefore taken out of fanrect_limiter, and the
stress and stress_held rows are open with the storage-node limiter
alone (1.483 to 1.542 V and 1.798 to 1.901 V, extracted core).

3.17 Clamp spread in mismatch
-----------------------------

The first 30-sample runs of the clamp rows (``signoff sim
signoff/fanrect.toml clamp --corner typ,slow,fast --samples 30 -j 2``,
limiter schematic) gave a mismatch sigma of 51 mV on the clamp level at
each corner. At slow five samples drew 16 to 578 uA at 1.60 V against
50 nA, and one sank 0.5 mA at 1.588 V against 1.60 V. The table gives
the sigma from each device group alone (mismatch switched off in every
other device, 12 seeds at slow).

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma of the clamp (mV)
   * - hv-lv pair (xmh, xml)
     - 33
   * - NMOS mirror (xne, xnf)
     - 26
   * - PMOS mirrors (xpa and xpb, xpc and xpd)
     - 17 each
   * - Divider diodes
     - 7
   * - Tail, cascode, boost and shunt
     - 1 or less

The mirrors run in weak inversion, where a current error moves the
balance directly. A trial copy with a 2 um long pair (3 and 2 um wide)
and every mirror device at 4/2 um (xnf 8/2 um) clamped 0.5 mA at 1.746,
1.786 and 1.803 V (slow, typ, fast) against 1.679, 1.777 and 1.863 V,
because the longer pair also tracks better over the corners. Its
30-sample runs gave 1.700 to 1.850 V and at most 32.7 nA at 1.60 V, its
phase margin at fast and 10 uA was 52.2 deg, and overvolt, iq and
pd_leak stayed met. The larger gates slowed the trip on the 0 dBm
charge, however. The stress run (extracted core) gave 1.608, 1.592 and
1.552 V (slow, typ, fast) against 1.483, 1.542 and 1.535 V, with VSTORE
peaking at 2.16 V at slow against 1.82 V. In scratch runs of the stress
deck at slow, the tap capacitors and the balancing capacitor at two and
four times their size brought the figure to 1.567 and 1.543 V. The long
pair alone with the first mirrors (sigma 35 mV in 12 seeds, clamp at
1.744 V at slow) gave 1.581 V, and 1.544 and 1.523 V with the larger
capacitors, while a boost capacitor four times larger raised it to
1.605 V. None was taken, since each makes the stress row, already
missed, worse. The clamp rows stayed open in mismatch until the long pair
was taken with the detune spill of note 3.18.

3.18 Detune gap proportional to temperature
-------------------------------------------

The shunt sense's detune output takes the hv current of the trip pair
first (xnd, 1.65 times xne) and spills the rest through xsp to the shunt
gate (xnf), so the gap between the detune and shunt onsets depends only
on the ratio of xnf to xnd. With both devices of equal length the gap is
4 n kT/q times the log of the current ratio, and it grew 1.42 times from
slow (-20 C) to fast (85 C). With xne, xnd and xnf at 12, 19.8 and
4.2 um (all 2 um long) the 30-sample clamp runs gave 29.6 to 39.3 mV at
slow and 44.3 to 53.6 mV at fast, outside the 30 to 50 mV window at both
ends. xnf is now 8 um long, where its threshold is lower than that of
the 2 um xnd, so its share falls with temperature and the gap grows only
1.29 times. The larger area also brought the gap's sigma from 2.4 to
1.3 mV. The 30-sample runs (``signoff sim signoff/fanrect.toml clamp
--corner typ,slow,fast --samples 30 -j 1``, limiter schematic) gave 36.1
to 42.2 mV (typ), 31.7 to 37.3 mV (slow) and 41.3 to 47.9 mV (fast), with
the detune onset at 1.654 V or more. Adding a device to the sense
reorders the mismatch draws, and the last such change (xbd, note 3.21)
moved the fast gap to 49.8 mV in the same seeds, so xnf was narrowed
from 8.5 to 8.1 um.

3.19 Pole in the spill path
---------------------------

The cascode xsp carries about 1 nA at fast and 85 C, and with the
capacitance on detune it put a pole near 50 kHz in the shunt's loop. The
phase margin at fast and 10 uA fell from 52.2 deg to 16.1 deg (xnf 2 um
long) and 28.9 deg (8 um long). xcs (20 fF) from detune to the shunt gate
carries the loop signal around the pole, which gave 50 deg, and with
xsp's gate on the mirror node e instead of the divider tap n2 the margin
is 58.7 deg. On n2, detune's swing reached the tap through xsp's gate
capacitance.

3.20 limiter_loop lost its operating point
------------------------------------------

The spill raised the loop's DC gain from about 73 dB to 89 to 101 dB.
The bench held VSTORE at the swept clamp level through 1 Mohm, and the
fresh operating point at that level landed at 0.0015 uA or 166 uA
instead of the set current at slow, so no margin was printed. Passing
the level in two parts, starting Newton from the sweep's solution, and
reltol 1e-6 with abstol 1e-15 each failed at some corner. The bench now
feeds the clamp current from a current source, with a bench element
that sinks 1 mA/V above 2.0 V so that Newton cannot settle near 10 V
with the shunt off. All nine points print a margin.

3.21 Shunt draw on a fast VSTORE rise
-------------------------------------

The new bench limiter_ramp drives the limiter alone with VSTORE rising
from 0 to 1.45 V in 2.2 us and prints the mean current from 1.12 to
1.25 V and the peak over the ramp (``signoff sim signoff/fanrect.toml
limiter_ramp --corner slow,typ,fast --samples 0 -j 1``, schematic). Until
the mirrors carry current (VSTORE near 1.1 V at typ and 1.45 V at slow),
xcf and xcs hold the shunt gate near half of VSTORE, which reached
0.64 V at typ and 0.77 V at slow. The sense of commit 8bca93b drew
4.83 uA at slow, in line with note 6.4, and the long pair without a fix
7.53 uA. xbd, a copy of the boost mirror's input, now sinks from the
shunt gate as much as xcb feeds into that mirror. The draw fell to
0.31 uA at slow, and the peak over the ramp is 0.75 uA or less at every
corner, about what the limiter's capacitors take. The startup bench at
slow took 2802 cycles against 3265 without xbd (2864 in the CI run of
commit 8bca93b). With xbd at half its width the draw near 1.4 V at slow
was still 12 uA on a 3.3 us ramp.

3.22 Shunt alone at 0 dBm
-------------------------

Without the RF regulator the 2400-cycle stress run prints no figure,
because VSTORE is still falling at its end (``signoff sim
signoff/fanrect.toml stress --corner typ --samples 0 -j 1``). After the
overshoot the trip stage sits at balance with the shunt gate near
0.84 V, and VSTORE falls only as fast as the sense's nanoampere output
makes up for the current that xcf and xcs draw from the gate. With the
sense of commit 5508f2f VSTORE peaked at 2.245 V and drifted by 25 mV
over the last 300 cycles. With the final sense it peaks at 2.461 V,
ends at 1.895 V and drifts by 58 mV, the higher peak from xbd (note
3.21). The regulator was to take the first edge through mid1 and hold
VSTORE below the shunt's onset through detune, and xbd stays because the
start-up gain is certain while the stress row is open either way.

3.23 Limiter loop unstable with an external store
-------------------------------------------------

With an external store on VSTORE the limiter loop had almost no phase
margin. limiter_pm_store read -6.76 deg at worst (fast, 1 nF, 10 uA) and
43 of its 45 cases missed 45 deg, and limiter_ring read 16.2 at typ with
100 nF, a ring that grew 16 times over 35 ms (``signoff sim
signoff/fanrect.toml limiter_loop limiter_kick --corner typ,slow,fast``
on commit f425c63, limiter schematic with the extracted core). The
trip stage integrated its nanoampere output on the shunt gate, so the
loop's transconductance fell at 20 dB per decade from about 0.2 S at
10 Hz to the 70 uS that xcf carries above 50 kHz (slow, 10 uA, scratch
admittance runs of the limiter alone). With the on-chip store alone the
crossover lies above that step. An external store moves it down to 1
to 13 kHz, where the loop has two integrators.

Over the stores that may be fitted the crossover can fall anywhere from
a few hertz to about a megahertz, so the loop keeps 45 deg only if the
limiter's admittance stays within 45 deg of real at every frequency. One pole and zero may then span a ratio of
about six, and the droop that a finite DC gain leaves on the clamp is
the shunt gate's swing from 50 nA to 0.5 mA (about 0.9 V) divided by
that gain. The fix of 3.25 falls by about ten in two steps.

3.24 Droop alone
----------------

The first attempt gave the trip stage a finite DC gain only. A
follower on the shunt gate lifted the divider's foot by a fraction of
its source through rhigh, and xcf was raised to between 0.2 and 2 pF.
Over no store to 10 uF outside and 10 to 500 uA (scratch admittance runs
of the limiter alone, typ, slow and fast) the smallest margin was 41 to
43 deg with a droop of 150 mV from 1 uA to 0.5 mA, 45 to 49 deg with
200 mV, and 50 to 54 deg with 250 mV. The 30-sample clamp runs of the
old sense spread 169 mV at 0.5 mA, which leaves about 180 mV of the
1.60 to 1.95 V window for the droop and both margins, so no droop that
meets clamp_level held 45 deg with margin.

3.25 Lead and feed-forward against the start
--------------------------------------------

A lead of 1 pF of cap_cmim on the hv branch's mirror node a, with
486 fF of xcf and a droop of a tenth, held at least 51 deg with a droop
of about 0.10 V, but the -10 dBm start failed at every corner
(PGOOD never rose in the startup bench), and limiter_ramp read 199 to
230 uA of mean draw. Below about 0.8 V of VSTORE the boost mirror xmm
carries nothing, so xcf lifted the shunt gate to about 0.9 of VSTORE,
and the lead's charging current passed through xpb into detune and
spilled onto the gate. The final form uses 150 fF of xcf and 337 fF of
lead (xcl), with a droop of a ninth, and xbe sinks from detune what xcl
takes on a rise, as xbd does for xcf. Driven from the boost mirror's
node m, xbd and xbe held the gate down for microseconds after a fast
rise, while xmm's current decayed, and overvolt read 1.62 mA at slow in
its window against 2.09 mA before (0.026 mA with twice that
cancellation). They now have their own detector (xcc and xmk) with
xlk, a copy of the tail device on n2, which drains it at the VSTORE of
an overvoltage and carries nanoamperes during a start, and overvolt
reads 2.09 to 2.48 mA again. A leak on node m itself cut the tail boost
and gave 1.38 mA at slow. xlk's gate on n2 lowered the margin to
47.4 deg, and xcu, raised from 24 to 74 fF, brought it to 49.9 deg at
worst over the row's cases (typ, 1 nF, 10 uA). limiter_ramp now reads
1.28 to 1.35 uA of mean draw and 2.5 uA of peak, against 0.31 to
0.63 uA and 0.75 uA before, and the start at slow takes 2869 cycles
against 2802. At 0 dBm with the on-chip store alone the store now
settles within the 2400-cycle stress run at every corner, at 2.04, 2.16
and 1.93 V (typ, slow, fast), where the droop holds it above the old
clamp, and the stress figure is 1.624, 1.706 and 1.516 V, against
1.501 V at slow and no settled figure at typ and fast before.

4 Benches
=========

4.1 False tripped limiter from the transient fallback
-----------------------------------------------------

When Newton fails at the slow corner, ngspice falls back to a transient
operating point. Its fast supply ramp leaves the limiter's capacitor-held
divider taps wrong, the trip stage starts tripped, and the run begins
with the shunt on. The wake bench lost its .ic preset the same way, and
VSTORE collapsed from 1.65 V to 0.7 V, and two mismatch samples of the
harvest bench read -590 and -535 uA. The benches that start from an
operating point now give Newton a start at the limiter's taps with
.nodeset, and the wake bench holds its preset with a bench source that
is disconnected at t = 0.

4.2 Held-node runs that had not settled
---------------------------------------

The harvest bench first took the rectifier's inner nodes from the
operating point without RF, which leaves the inner stage outputs near
0.2 V where the settled chain sits at one and two thirds of VSTORE. At
-12 dBm at the slow corner the pump then needs about 600 cycles to charge
the hold capacitors, so the window of a 300-cycle run fell inside that
transient and the sensitivity figure moved between 0.38 and 2.66 uA with
small numerical differences. A 1500-cycle run settles at 4.27 uA. The
held-node benches now preset the stage outputs to one and two thirds of
VSTORE and the middle nodes halfway between, and the 300-cycle run gives
4.29 uA.

4.3 Stress run stalled at the fast corner
-----------------------------------------

The stress run at ff, 85 C stopped at 0.55 ns with "timestep too small"
on the first stage's middle node. On the first negative half-cycle of a
full-amplitude start on empty nodes, each stage's first well is pulled
to about -0.18 V, because the small selectors are still off, and the
corner junction of the kit's well-to-substrate model stalls the time step
there. The stress bench now lets the field rise over 60 RF cycles, as a
reader field comes up. The figure at slow and typ moved by less than
1 mV, and with a rise of 10, 20 or 60 cycles the fast figure stays at
1.536 V.

4.4 Stress printed from an aborted run
--------------------------------------

The first stress bench printed vmax_v from a run that stopped early, and
the first limiter_loop bench printed 180 deg after a failed operating
point. Both now print no figure in those cases, so the row fails.

4.5 Release bench on the transient fallback
-------------------------------------------

The release bench reached its operating point at the slow corner only
through ngspice's transient fallback, and the first cut's 1.40 us for
pd_release came from that run. Without RF the chain's inner nodes sit at
levels set by picoampere diode leakage, which Newton did not find. A
Newton start at one and two tenths, one third, one half and 0.7 of
VSTORE on m1, s1, m2, s2 and sense, close to the settled levels at typ,
and the limiter's tap start give a real operating point at all seven
corners, and pd_release at slow is 1.28 us.

4.6 Wake bench on the transient fallback
----------------------------------------

After the boost of note 2.10 was added, the wake bench at slow fell back
to a transient operating point and VSTORE collapsed. The wake bench now
carries the release bench's chain start and a start of 0 V at the boost
node, which converge at typ, slow, fast and the four crossings. The
slow wake is 222 cycles.

4.7 Main bench started with the switch open
-------------------------------------------

The main bench set PGOOD high with a .nodeset, but its preset of 1.305 V
lies inside the hysteresis band, and at the slow corner the operating
point came out with PGOOD low. The store then charged with the switch
open to the rising threshold, the switch closed near 1.60 V, and VOUT
decayed from above with a time constant of about 1750 RF cycles. A
10000-cycle run at slow read 1.4512 V at cycle 4000, where the bench
stopped, against 1.4229 V at cycle 10000, so the 4000-cycle figure was
28 mV high. The presets of 1.25 and 1.35 V gave 1.4503 and 1.4479 V
(2.4 mV apart) because neither preset was used.

The detector state (PGOOD and the Schmitt output) is now held with .ic
as in the harvest bench, so the switch is closed from t = 0 and VOUT
rises to its settled level from below. The run is 7000 cycles, four
time constants, because 4000 cycles leave about a tenth of the preset
error. At slow the presets of 1.25 and 1.35 V now end at 1.4188 and
1.4206 V, 1.8 mV apart, with end slopes of 1.0 and 0.4 mV over the last
500 cycles. Each run took 7.3 minutes with two runs in parallel.

4.8 Operating points on the extracted core
------------------------------------------

The runs of note 5.3 were traced to the chain. Without RF the chain's
inner nodes and its six wells sit at levels set by picoampere leakage,
and at slow Newton failed on them even from a .nodeset of those levels.
In the collapse run the transient fallback also left the detector's
boost node at 0.49 V where the operating point puts it near 0.25 V, so
the boost engaged late and PGOOD fell at 0.711 V. The wake, collapse
and release benches now hold the chain's nodes and wells with .ic
through the operating point, at the typical corner's settled levels,
and reach a real operating point at every corner. Collapse at slow is
now 0.956 V and the slow wake 215 cycles (extracted core).

In the loop bench the fallback left VSTORE near 0 V behind the feed
inductor. The chain's nodes and wells are now tied to the same levels
through 1 Gohm, which converges at every corner and current and gives
107.2 deg at slow and 82.1 deg at typ for 10 uA (extracted core).

The clamp bench's upward sweep from 0 V met Newton failures at scattered
points below 1 V at slow, where the limiter runs at femtoamperes, and
after each transient fallback the sweep continued on a slightly
different solution (0.5 mA at 1.681 V where a fallback-free sweep gives
1.679 V). The sweep now runs down from 3.1 V to 1.0 V with no fallback.
The figures of this note come from ``signoff sim signoff/fanrect.toml``
of each bench at typ, slow and fast without mismatch, and none of those
runs falls back to a transient operating point.

4.9 Clamp level missed at 10 uA
-------------------------------

With the trial trip stage of note 3.17 the loop's gain at DC rose from
65 to 73 dB, and the 1 mV steps of the clamp-level sweep set 7.9 to
8.5 uA for 10 uA, outside the bench's 10 % check, so no figure was
printed. A second sweep in 10 uV steps over 4 mV around the first
estimate now sets the current within 1 % with either trip stage.

4.10 Overvolt run held at 60 ps steps
-------------------------------------

The overvolt run took about 105 s in CI and 134 s in a scratch run at
typ for 4 us. Its
match carried the sine source at -100 dBm as a placeholder, and ngspice
kept the time step near 60 ps to follow that sine (65878 time points).
The match network is now placed with its source grounded, as in the
collapse bench, and the run takes 639 time points and about 2.5 s with
the same figure (2.289 mA at typ, extracted core). The project's CI run
of commit db9c0ca ended SIGNOFF FAIL in spec with every listed row open,
and the part of its output that was kept names no failing item. The
likeliest cause is this bench passing its 2-minute budget on a slower
machine, since it came within 10 % of the budget locally.

4.11 Measures and brace terms in the new stress decks
-----------------------------------------------------

A batch deck with .meas lines ran its transient a second time, and the
measured values were not vectors in the control block, so the settling
test of the stress and regulator_step decks read nothing. Both decks now
take their measures inside the control block. ngspice also pastes a
B-source's brace expressions in as text, so ``{ahigh - alow} * x``
became ``ahigh - alow * x``, and the step source held the field at
-20 dBm and then at zero. Each brace term of fanrect_match_step is now
in parentheses. A test with one node of the device list left out
stopped the run with an error and no figure.

4.12 Clamp sweeps apart under the default gmin
---------------------------------------------

With the droop network in the sense, the clamp bench's fine sweep
settled about 0.5 mV away from its coarse sweep in some mismatch
samples, and up to 17 of the 30 typical samples printed no onsets. Lowering
gmin from 1 pS, which is comparable with the divider's picoampere
currents, to 1 fS made every sample agree, and the rows did not move.

5 Layout
========

The figures in this section come from the drawn core extracted by
signoff (capacitance only) with the L-match of benches/match.spice
unchanged, beside the schematic at the same corner.

5.1 Metal2 area at the chain vias
---------------------------------

The first DRC run of fanrect_rectifier found six M2.d errors (0.14 um2
against 0.144 um2). The kit's via_stack PCell with two Via1 and two Via2
columns and one row leaves a Metal2 pad of 0.7 x 0.2 um at the vias that
join the diode bars to the Metal3 chain. A 0.7 x 0.3 um Metal2 pad is
now drawn over each of them.

5.2 Load current lost to the rf feed
------------------------------------

The first floorplan placed the pump and hold caps of a stage side by
side and joined the pumps' bottom plates with a Metal5 rf bus that ran
0.8 um from the hold caps' plates. Extraction put 46.7 fF from rf to vss,
and the current fell to about half of the schematic's. The table gives
the storage-node current of each floorplan. The core row comes from the
core bench of signoff/rectifier.toml, and the harvest rows from
``signoff sim signoff/fanrect.toml harvest`` at the three corners, once
with ``--schematic`` and once on the extracted core.

.. list-table::
   :header-rows: 1

   * - Run (typ / slow / fast)
     - Schematic (uA)
     - First floorplan (uA)
     - Abutted pumps (uA)
   * - core bench, -10 dBm, 1.30 V
     - 14.77 / 12.56 / 17.61
     - 7.08 / 4.91 / 10.05
     - 11.09 / 9.12 / 13.75
   * - harvest, -10 dBm, 1.30 V, closed
     - 14.60 / 12.73 / 16.98
     - 4.04 / 2.07 / 6.92
     - 8.32 / 6.31 / 10.98
   * - harvest, -12 dBm, 1.60 V, open
     - 5.88 / 4.26 / 7.92
     - -0.25 / -0.27 / 0.42
     - 1.14 / 0.21 / 2.88

The pump caps now abut from stage to stage, so their bottom plates form
the rf feed with no bus, and the hold caps sit above the diodes, 12 um
from the pumps. The rf net carries 30.6 fF to vss, most of it the
bottom plates' own area capacitance, and the core takes 7629 um2 in
place of 9261 um2. The load and sensitivity rows are still missed with
the frozen match, because the network Q near 13 turns the added 30 fF at
rf and 5 to 10 fF on each middle node into a detuning. The match must be
chosen again on the extracted core.

5.3 Operating points lost on the extracted core
-----------------------------------------------

With the drawn core extracted, the slow runs of the wake and collapse
benches and the limiter_loop runs at slow (and at typ for 10 uA) no
longer reach a DC operating point. The wake and collapse runs then start
from ngspice's transient operating point with the limiter's shunt on,
and the loop bench prints no figure. The schematic runs converged. The
rows wake, collapse and limiter_pm are listed as open at those corners.
The option rshunt of 1e14 ohm restored the typ loop run only, and was
not taken. The benches now hold the chain's nodes and wells through the
operating point (4.8), and every corner converges.

6 Model
=======

The notes below come from runs of the model bench,
``signoff sim signoff/fanrect.toml model --samples 0 -j 1``, on the
extracted stage and core with their well junctions, and from decks of the
same run folder run by hand.

6.1 Stage fit stalled at full amplitude
---------------------------------------

The first stage fit deck drove the RF pin with a full-amplitude sine from
t = 0. At 1.1 V and 1.3 V with the output held at 0 and 0.05 V, ngspice
stopped with "Timestep too small" on the middle node within the first
cycle, which is the well undershoot that the stress bench also meets.
The drive now rises linearly over the first 10 cycles, and the window of
cycles 50 to 80 is unchanged.

6.2 Model 10 % below the core
-----------------------------

The first model fitted the law of a lone stage with held ports and fed
the match with three times that stage's input admittance. At typ it gave
12.64 uA against the core's 14.11 uA (10.4 %). The law itself was not the
cause. With the RF pin driven by a bare sine at the core's own amplitude
(0.797 V), three lone stages with held outputs gave 19.40 uA, the core
with its two inner outputs held gave 19.51 uA, the free core gave
15.55 uA, and the core behind the match gave 14.11 uA. Each inner stage
output rippled by 66 mV peak to peak in phase with RF, from the RF
current that both neighbouring stages couple into its 1.01 pF hold
capacitor, and the third harmonic of the chain's current flattened the
peaks of the RF node behind the match. The stage fit deck now measures
the current into its held ports, the port capacitances and the third
harmonic of the drive current, and the model adds both losses to the law.
Its ripple estimate at typ was 28 mV in phase, against 30.5 mV from the
port currents of a lone stage at the core's amplitude.

6.3 Port fits led by the highest currents
-----------------------------------------

The port currents were first fitted by plain least squares over the whole
grid, so the points near 0.5 mA set the coefficients. The model then gave
11.6 to 11.8 uA at typ (-16 to -18 %) for every range of stage currents
that the law was fitted over. The port fits now weight each point by the
inverse of its magnitude, and the law's fit takes its log error above
1 uA and its absolute error below. That gave 13.88 uA at typ against
14.11 uA.

6.4 Wake-up record short of the startup bench
---------------------------------------------

From rest at -10 dBm the model raises PGOOD after 1982 cycles at slow,
where the startup bench (extracted core, integration run) took 2864
cycles. The rectifier part holds at low VSTORE: the core bench at slow
gave 16.55 and 14.60 uA at 0.6 and 0.9 V against the model's 16.19 and
14.39 uA, and the chain's hold and pump capacitors are counted with the
store (23.3 pF in all). The rest of the macro enters the record only as
its idle current scaled with VSTORE. A deck run by hand at slow, with the
limiter, detector and switch on a VSTORE ramped from 0 to 1.45 V in
2.2 us (the model's rate at the start) and 120 kohm on VOUT, drew 5.4 uA
between 1.12 and 1.25 V, 4.7 uA of it in the limiter, where the idle
current is 0.2 uA. With the ramp twice as long the limiter drew 0.30 uA
there. The limiter's shunt therefore conducts while VSTORE rises fast,
and the model does not carry that draw. The gap is left open and stated
beside the record.

6.5 Wake-up gap after the shunt fix
-----------------------------------

With the shunt's draw on a rise at its capacitive floor (note 3.21), the
startup bench at slow takes 2802 cycles, and the model (``python3 -m
fanrect.model --pin -10 --cstore 0 --corner slow``) raises PGOOD after
1982 cycles (1738 at typ, 1489 at fast). The 820 cycles left at slow lie
outside the limiter, in the detector, the switch or the chain, and were
not traced. The model's clamp figures now come from the clamp bench of
the long-pair sense (nominal runs).

7 Records and faults
====================

The figures in this section come from ``signoff sim signoff/fanrect.toml``
runs on copies of the project with tests/faults/selector.patch (or a
variant of it for another selector) applied and ``make gds`` run, so the
stage is the extracted drawn core. Every run has ``--samples 0 -j 1``.

7.1 Selector fault missed by the load row
-----------------------------------------

The selector fault was meant to fail the load row. Each of the four
selectors of fanrect_stage was tried with its gate tied to its own side,
in the layout script and the stage schematic alike. The table gives the
load point (harvest, -10 dBm, 1.30 V, switch closed) for each.

.. list-table::
   :header-rows: 1

   * - Slip
     - typ (uA)
     - slow (uA)
     - fast (uA)
   * - none
     - 13.68
     - 11.85
     - 16.03
   * - xa1 gate at in
     -
     - 11.32
     - 15.52
   * - xb1 gate at mid
     -
     - 12.78
     -
   * - xa2 gate at mid
     - 12.72
     - 10.84
     - 15.12
   * - xb2 gate at out
     -
     - 11.69
     -

The strongest slip, xa2, costs 8.5 % at slow, while the row has 9.7 %
of margin there, so no single selector slip fails the load row. A slip
on a cathode-side selector (xb1, xb2) leaves the well low while the
diode blocks, and xb1 even raises the current. The fault keeps the xa2
slip and is held to the main row instead. With the slip the main bench
gives 1.2775 V at slow (``main --corner slow --at pin=-10``) against
1.30 V, where the clean core gives 1.345 V. The typ figure of the clean
core is from the integration run.

The model bench was run on a patched copy of the merged tree
(``signoff sim signoff/fanrect.toml model --corner typ,slow --samples 0
-j 2``), beside the clean figures of the model's fit file. The table
gives the fitted figures. The per-stage loss r barely moves, while the
saturation current falls by 63 % (typ) and 78 % (slow) and the law fits
the faulted stage far worse, because the body effect of a well held a
threshold above the anode is not in the law. The faulted core's own
current falls as well, so model_agreement stays met (0.83 % at typ,
4.12 % at slow) and does not catch the slip.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean stage, typ
     - xa2 slip, typ
     - Clean stage, slow
     - xa2 slip, slow
   * - I_s (nA)
     - 12.66
     - 4.69
     - 1.782
     - 0.387
   * - n
     - 1.854
     - 1.555
     - 2.009
     - 1.654
   * - per-stage loss r (kohm)
     - 2.004
     - 1.955
     - 1.975
     - 1.976
   * - fit rms (%)
     - 8.7
     - 33.0
     - 8.6
     - 42.9
   * - extracted core current (uA)
     - 14.11
     - 13.25
     - 12.04
     - 11.12

With signoff run --only faults on the merged tree, the patched copy gave
1.393, 1.2775 and 1.535 V at typ, slow and fast on the main bench, and
the fault is caught by the main row at slow.

7.2 Fault strap failed DRC
--------------------------

The first form of the slipped gate strap ended flush with the gate
contact, and DRC of the patched core failed M1.c1 (Metal1 endcap over
Cont) at the three stages. The strap now ends 0.05 um past the contact,
and DRC and LVS of fanrect_rectifier pass on the patched copy
(``signoff run signoff/rectifier.toml --only drc,lvs``). The xa2 load
figures of 7.1 were repeated with the final strap and agree within
0.01 uA (10.839, 12.722 and 15.116 uA at slow, typ and fast), and the
main bench gave 1.2775 V at slow again.

7.3 Limiter trips at 1.60 V under mismatch
------------------------------------------

The mc record (``make mc``, 100 samples of the harvest bench at slow,
-20 C, -14 dBm, 1.60 V, switch open, extracted core) found 21 samples
that draw 0.17 to 0.61 mA from the held store and two more that draw
9.4 uA and 0.05 uA. The other 77 deliver 0.210 to 0.261 uA, and the
nominal run 0.235 uA, so no sample reaches 1.0 uA. The large currents
are the limiter's shunt, because the bench has no load on VOUT. Its
mismatch turns it on at 1.60 V in about a fifth of the samples at this
corner, and where it draws more than 0.5 mA the clamp_level figure of
that sample would lie below 1.60 V. The 30-sample clamp runs show the
same spread (3.17). The record was made again with the long-pair sense
of note 3.18 (``make mc`` at commit f6fc84a). All 100 samples now
deliver 0.224 to 0.253 uA, with the nominal run at 0.235 uA, so no
sample turns the shunt on, and still none reaches 1.0 uA.

7.4 Selector fault lowers diode 2's drop
----------------------------------------

With xa2's gate on its own anode, the selector no longer pulls diode 2's
well up to the anode while the diode conducts. The well lags below the
anode, the pass device's source junction is forward-biased, and both the
drop and the current fall, where a rise from body effect was expected.
The stage bench at slow (``signoff sim signoff/fanrect.toml stage
--corner slow --samples 0 --at sweep=0``, extracted stage) gave the
figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - Selector fault
   * - Diode 1 peak drop (mV)
     - 614.0
     - 607.4
   * - Diode 2 peak drop (mV)
     - 536.7
     - 519.2
   * - Diode 1 less diode 2 (mV)
     - 77.3
     - 88.2
   * - Forward current (uA)
     - 12.41
     - 11.44

A floor on diode 2's drop alone would move with the next match. Scratch
copies of the stage bench at slow with C_S at 0.37 and 0.41 pF and L_P at
49 and 53 nH gave 528.1 to 536.7 mV on the clean diode 2, so a limit half
way to the fault would fail the clean stage at 49 nH. The difference of
the two drops moved by under 1 mV (76.7 to 77.3 mV clean, 87.2 to
88.2 mV faulted). The row stage_drop2 therefore holds the difference at
82 mV or less at slow, and the selector fault is aimed at it. The PGOOD
tap fault is aimed at pgood_rise_nominal, three runs without mismatch
(0.999 to 1.059 V faulted, 1.363 to 1.401 V clean, schematic), instead of
the 90 mismatch runs of pgood_rise. Both were caught in ``signoff run
signoff/fanrect.toml --only faults -j 1``.

8 Match
=======

8.1 Shunt inductor tolerance
----------------------------

``make tolerance`` (doc/records/tolerance.rst) ran load and sens at slow
and 915 MHz with one match element off at a time (extracted core). Load
held with C_S 5 % off (11.32 uA low, 10.95 uA high) and with either
element 2 % off (11.53 uA or more), but L_P 5 % off gave 10.04 uA (low)
and 10.20 uA (high) against 10.8 uA. Sens held everywhere (1.59 uA or
more against 1.0 uA). The network Q near 13 leaves no more, so the
datasheet asks for L_P within 2 %.

8.2 Band edges
--------------

``make match`` (doc/records/match.rst, 41 runs, 8.1 minutes on 2 cores)
kept C_S = 0.39 pF and L_P = 51 nH as the choice for the worst load
current over slow, typ and fast at 902, 915 and 928 MHz, 11.26 uA at
slow and 928 MHz. One grid step off (1 nH or 0.01 pF) takes slow at 902
or 928 MHz to 10.27 to 10.56 uA. The rows are taken at 915 MHz, so the
band edges are a datasheet figure, not a row.

8.3 Shorter harvest runs
------------------------

Two ways to shorten the harvest bench for CI were tried on scratch
copies at slow and rejected. A time step of 1/40 of the RF period instead
of 1/60 took 24 % less time but moved load by -3.0 % (11.50 against
11.85 uA) and the -12 dBm point by -5.1 %. A run of 200 RF cycles
instead of 300 took 25 % less time and moved load by 0.1 % but sens by
2.2 %, because the open-switch point is still settling.

9 RF regulator on stage 1's forward drop
========================================

The regulator of architecture 5.2 watches the depth of mid1 below VSS
with a replica of stage 1's pass device (xr, lv PMOS 0.6/0.3 um, 1/53 of
the pass width) from a held node h into mid1 in a switched well, and
detunes the match through 0.49 pF of cap_cmim from RF to node x and
sg13_hv NMOS switches from x to VSS. Every figure in this section is
from the schematic regulator with the extracted core or stage, from
``signoff sim`` of the named bench without mismatch unless a sample count
is given.

9.1 Replica current is half lost
--------------------------------

A peak comparison needs a pull-up on h of the threshold density times
the replica width whenever RF is present, about 4 uA for 0.6 um at the
6.5 uA/um that lies 20 to 45 mV above the load point. Current fed into
mid1 was expected to be pumped back to the store by the chain. On the
reduced deck at typ, -10 dBm and 0.4333 V on stage 1's output, 1 uA
forced into mid1 raised stage 1's output current by only 0.50 uA (14.78
to 15.28 uA), so a peak comparison would cost about 2 uA of the load
row. The regulator therefore compares the replica's average current
with a threshold current. Stage 1's pass device carries 137.5 uA peak
and 14.8 uA average at the load point (typ), with a half-height width of
0.17 ns.

9.2 Comparator node too slow for the dip's charge
-------------------------------------------------

The first comparator sourced 1.8 uA into its output node through 20 um
devices. The replica moves 0.2 to 0.5 fC a dip, and the node fell by
12 mV over 300 cycles while the depth rose by 120 mV (typ), so the switch
never turned on. The threshold current was brought near the chain's
average scaled by the width ratio (0.45 uA for 0.6 um), with small
devices on the node.

9.3 Relaxation oscillation with an integrating drive
----------------------------------------------------

With the comparator node integrating and only a weak pull-down on the
switch gate, the gate ran to VSTORE, the depth fell from 0.61 to 0.03 V,
and the loop released again within about 50 cycles (typ). The excess
current now flows in a diode-connected PMOS, a copy eight times larger
feeds the switch gate, and a diode-connected hv NMOS turns it back into
a gate voltage, so the drive is proportional.

9.4 Switch gate pumped by x
---------------------------

The 20 um switch's drain overlap coupled x into its gate, which rippled
from 0.06 to 0.43 V each cycle, turned the switch on at x's negative
peaks and held x's low peak at -0.2 V at the load point (typ). 40 to
100 fF on the gate and a 0.1 uA hold-down stopped it.

9.5 Bias only while RF is present
---------------------------------

The first two attempts ran the reference only while an enable node,
rectified from RF, was up, so that the regulator drew nothing without
RF. Rectified from x, the enable fell once the regulator detuned (x
peaked at 1.2 V, the enable fell from 1.3 to 0.18 V within 200 cycles at
0 dBm and 1.86 V, typ, reduced deck), the reference stopped, and the
switch gate stayed high on its hold capacitor. A separate 25 fF copy of
RF kept the enable up, but the reference then needed 70 to 160 cycles to
come alive, while the field in stress and stress_held is fully up after
60 cycles, so the worst device voltage came before the switch acted.
The enable path (two hv thresholds from VSTORE to VSS) also raised
pd_leak to 57 to 95 nA at typ and fast, over the regulator's 30 nA share.

9.6 Reference headroom
----------------------

The Vgs / R reference of the first two attempts (hv NMOS, hv follower,
hv PMOS mirrors, 5.9 Mohm of rhigh) needs about 1.3 V of VSTORE at typ.
Its current (DC, enable held on) rose from 43 nA at 1.0 V to 93 nA at
1.8 V at typ, from 24 to 75 nA at slow and from 79 to 121 nA at fast, so
the threshold moved with VSTORE and the regulator was not in control
from 1.0 V at ss and -20 C. Forms with an lv NMOS at the foot either
stuck half-started or let the start-up device set the current.

9.7 Threshold current over corners
----------------------------------

Attempt 3 replaced the enabled reference with a standing beta multiplier
in weak inversion (rppd, about 3 Mohm), which draws 10.7 to 25.3 nA from
1.0 to 3.0 V over the corners and stays within 4 % of its 1.3 V value at
1.0 V and ss -20 C. With h held by xa, the replica's average current
32 mV above the load-point depth (1.30 V) is 0.150, 0.172 and 0.203 uA
at slow, typ and fast, so the threshold current must rise 1.36 times
from slow to fast, while the 20 to 45 mV window spans only about 20 % of
current (the trip moves about 127 mV for each e-fold of replica
current). The beta multiplier rises 1.75 times, so slow trips low and
fast high. An lv NMOS in triode in series with the resistor cut the rise
to 1.46 to 1.52 times but gave the loop a second stable state at ss
-20 C that the operating point found. Short PMOS units against long ones
would give the correction but need 136 units on the comparator node.
The loop's zero-current state was also found by the operating point at
typ, and a leakage-driven start-up (xzu, xzd, xsu) now leaves it at
every corner from 1.0 to 3.0 V.

9.8 Slow comparator near the threshold
--------------------------------------

Below the threshold the threshold source leaves saturation and the
comparator node sits at VSTORE, and the drive starts only once the node
has fallen to the diode's knee, 0.45 to 0.6 V below VSTORE. Near the
threshold the excess current is a few nanoamperes, so on the trip
bench's 3 dB ramp the node lags by 100 cycles or more and the reading
jumps with small changes of the threshold mirror (typ, 1.30 V: 17.5 mV
with eight units, no trip with ten). Any path that holds the node near
the knee also carries the threshold current without RF. At 1.75 V the
trip lies about 14 mV above the 1.30 V one (typ), with h about 9 mV
higher, and the cause was not found. At fast and 1.75 V in stress_held
the depth passes 0.62 V by cycle 20, but the switch drives only after
cycle 60, because h's average couples through xa's gate and compresses
the replica's current. A stiffer xa, a smaller gate capacitor and a
larger drive copy left the figure unchanged.

9.9 Three recorded attempts
---------------------------

The table gives the three attempts with this regulator in the macro
(commits 634c4ed, e84372a and 352487a on the regulator's branches), each
from ``signoff sim`` of the named bench at the three corners without
mismatch. Attempts 1 and 2 had the VSTORE input tied to VSS, and attempt
3 took it from the shunt sense's detune output. "None" means that VSTORE
moved by more than 20 mV over the last 300 cycles, so the bench printed
no figure.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - stress, typ / slow / fast (1.32 V)
     - 1.573 V / none / none
     - none / 1.450 V / none
     - none / 1.445 V / 1.542 V
   * - stress_held, typ, 1.75 / 1.80 / 3.0 V (1.32 V)
     - 1.411 / 1.429 / 1.852 V
     - 1.410 / 1.427 / 1.853 V
     - 1.297 / 0.918 / 1.005 V
   * - stress_held, worst of slow and fast
     - not run
     - not run
     - 1.349 V (fast, 1.75 V)
   * - regulator_step, typ, preset / from rest (1.32 V)
     - 1.576 / 1.573 V
     - 1.567 / 1.478 V
     - 1.337 / 1.529 V
   * - regulator_trip at 1.30 V, typ / slow / fast (20 to 45 mV)
     - 29.2 mV / no trip / no trip
     - 22.3 mV / no trip / no trip
     - 23.0 / 10.2 / 29.2 mV
   * - regulator_trip at 1.75 V, typ / slow / fast
     - 17.3 / 13.9 / 20.2 mV
     - 8.4 / -14.9 / 18.9 mV
     - no trip at any corner
   * - regulator_sense, typ / slow / fast (2 cycles)
     - 3 / 38 / 1
     - not run
     - 20 / 23 / 17
   * - load and sens at typ, match unchanged
     - 12.44 and 4.20 uA
     - 12.14 and 4.28 uA
     - 12.72 and 4.61 uA
   * - pd_leak, typ and fast (200 nA)
     - 48.0 and 81.9 nA
     - 57.4 and 95.2 nA
     - 36.6 and 57.3 nA

Without the regulator the same benches give 13.68 and 5.23 uA for load
and sens at typ, 17.2 and 34.7 nA for pd_leak, and a stress figure of
1.501 V at slow, with no figure at typ and fast, where the shunt alone
leaves VSTORE falling by 58 and 27 mV over the last 300 cycles.

9.10 Regulator kept out of the macro
------------------------------------

No attempt met regulator_trip, regulator_sense or regulator_step, and
with the match unchanged each took 7 to 11 % from load and 12 to 20 %
from sens at typ, against 2 % after a new match. The match was therefore
not chosen again, and fanrect_limiter leaves the regulator out, as in
note 3.16. The block and its two reduced-deck benches stay in the tree,
and the trip and sense rows run on the block at the three corners
without mismatch. The stress row
stays open after three recorded attempts. The analysis of notes 9.7 and
9.8 places the remaining work in the comparator: its threshold current
must follow the load-point current 1.36 times from slow to fast within
about 20 %, and it must act within the 60-cycle rise of the field, which
an average comparison at a few nanoamperes of excess current does not.

9.11 Fourth attempt on the block rows
-------------------------------------

Once the three attempts were recorded, the block alone was taken up
again on its two rows. Attempt 3's threshold lay below the load point:
with the comparator node o held at VSTORE - 0.5 V, the replica carried
120, 105 and 152 nA at the load point (typ, slow, fast, 1.30 V) while
the nine-unit threshold source carried 64.5, 49.9 and 88.3 nA, so the
recorded trips were only the time that o took to slew to the drive
diode's knee, and nothing tripped at 1.75 V. The fourth attempt clamps o
near the knee whenever the replica runs below the threshold (xcf, with
its gate on a two-PMOS stack biased from the replica's own current, so
that it draws nothing without RF), takes 19 units of threshold current,
and shortens xa from 2/8 um behind a cascode to 1.4/0.7 um. xa's length
sets the corner tracking, because the beta multiplier rises 1.77 times
from slow to fast where the replica's current rises 1.34 times. The
trips at 1.30 V (typ, slow, fast) were 14.0, 1.4 and 27.4 mV with xa at
2/1 um, 25.1, 16.0 and 34.6 mV at 1.6/0.8 um, 30.4, 25.9 and 35.5 mV at
1.4/0.7 um, and 31.3 mV, no trip and 10.8 mV at 1/0.5 um. With xcf
returned to VSS, leakage pulled its gate low and the block drew 33.7 nA
at ff, 85 C and 1.5 V. Into h and with 10 % more rppd it draws 24.5 nA
there and 9.6 to 14.7 nA at slow and typ from 1.0 to 3.0 V (scratch DC
deck of the block).

With the final sizes regulator_trip gives 27.1, 22.8 and 32.1 mV at
1.30 V and 35.9, 31.6 and 42.3 mV at 1.75 V (typ, slow, fast, without
mismatch), inside the 20 to 45 mV window. A scratch copy at ss, -20 C
and VSTORE = 1.0 V tripped at 17.1 mV after the comparator node slewed
for about 150 cycles, because the clamp stack has no headroom there. In
30 mismatch samples at 1.30 V (``signoff sim signoff/fanrect.toml
regulator_trip --corner typ,slow,fast --samples 30 -j 5``) the same 11
samples at every corner did not trip within the 3 dB ramp, and the rest
spread from 9.9 to 34.3 mV (typ), 4.3 to 28.5 mV (slow) and 14.6 to
39.8 mV (fast). The 0.3/0.45 um devices of the clamp and of the drive
diode and the short xa are the likely sources, and this was not
analysed further.

regulator_sense is still missed. The bench first read 28, 0 and 14
cycles, and the slow figure was no pass, because h moved by only 4.9 mV
for a 45.8 mV step. The bench now prints its figure only if h moves by
half the step or more, and h moves by 20.9, 2.1 and 9.8 mV for steps of
44.7, 45.8 and 43.4 mV (typ, slow, fast), so no figure is printed. Once xa
is short and the hold capacitor small (3.4 fF), h recovers within each
cycle to xa's cut-off, and its value at the end of the cycle no longer
carries the depth. An earlier sizing printed 2 cycles at every corner
while h moved by 3.3 mV, and was not taken. With 30 fF on h the trip fell
to 7 mV. Below the threshold h is fed by xcf and follows the clamp's
nodes, which settle over 14 to 28 cycles. Neither the regulator_step,
stress nor idle bench was run with attempt 4, since it is not placed.

9.12 Fifth attempt on the threshold's mismatch and corners
----------------------------------------------------------

The eleven samples of note 9.11 that did not trip come from the
reference. A DC operating point of attempt 4 with the kit's mismatch
libraries (tt, VSTORE = 1.30 V, no RF, o held at VSTORE - 0.5 V in a
scratch copy, 30 seeds) gave a threshold current of 121.5 nA with a
standard deviation of 38.6 % (29.2 to 256.9 nA), and 12.7 mV on h. The
beta multiplier drops only 23.5 mV (ln 2) across xres, against 3.5 and
2.5 mV of threshold sigma in xn1 and xn2 and 4.5 mV in each 0.5/2 um
PMOS in weak inversion, and xp3 copies a 1 um2 unit nineteen times. The
trip moves about 100 mV for each e-fold of threshold current.

Attempt 5 raised the ratio to four (xn2 four times xn1 at 8/5 um), made
the PMOS units 2/20 um with 0.2/0.5 um self-cascodes, took 23 output
units, 12,700 um of rppd and xa at 8/0.45 um. The same 30 seeds gave
129.7 nA with 4.1 %, and 2.4 mV on h.

Its corners were then read with o held at VSTORE - 0.5 V on scratch
copies of the regulator_trip deck, comparing the replica's average
current at the load point with the threshold current. Over 24 sizings
(xa 4 and 8 um wide at 0.45 to 1 um, xn1 at 2/20, 8/5 and 8/2 um) the
estimated trip spread by 27 mV or more over slow, typ and fast at the
best common scale (34.9, 17.4 and 44.9 mV for xa 8/0.45 um and xn1
8/5 um), wider than the 20 to 45 mV window before any mismatch. The
regulator_trip bench itself found no trip within the ramp at any corner,
because o stayed at VSTORE at the load point (the clamp was not sized
again for the new xn1 and xa) and was still slewing at the ramp's end.

With h held at exactly 0 V by an ideal source (scratch only), the
replica carries the following average currents at the load point. Each
100 mV more on h multiplies them by 3.0 to 3.4.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.30 V
     - 1.75 V
   * - slow (ss, -20 C)
     - 357 nA
     - 303 nA
   * - typ (tt, 25 C)
     - 397 nA
     - 339 nA
   * - fast (ff, 85 C)
     - 280 nA
     - 197 nA
   * - tt at -20 and 85 C, ss and ff at 25 C
     - 403, 330, 355 and 407 nA
     - not run

A detector whose h is stiff therefore needs a threshold current that
falls by about a fifth from slow to fast and by 15 to 30 % from 1.30 to
1.75 V, while the beta multiplier rises 1.76 times (82, 106 and 145 nA).
Attempt 4 lands inside its window without mismatch only because h, at
3.4 fF, sags in every dip. Its nominal trips already span 19.5 mV of the
25 mV window over the corners and both levels, and the 0.6/0.3 um
replica alone has 5.2 mV of threshold sigma by the kit's coefficients,
so no sizing of this average comparison holds the window in 30 samples.
The table above, and a replica near 2.4 um wide (2.6 mV), are the
starting point for a different detector. The block stays at attempt 4.

9.13 Placed in the macro
------------------------

The block was placed in fanrect_limiter on a branch and run without
mismatch, first as attempt 4 and then with three changes that the runs
called for. xck had tied c to VSS, so a fast VSTORE rise raised xp3's
gate drive and the threshold with it, and it now ties c to VSTORE. xhx
at 10 um drew 1.2 to 6.5 uA whenever a switch held x low, which put the
limiter's 1 uA onset on the detune onset (a gap near 0 mV), and at 40 um
it draws 0.3 uA at 1.75 V and 1.5 uA at 3.0 V (typ). xres is 10,400 um
long with 22 threshold units, which cuts the standing current to 6.5,
8.8 and 16.9 nA at 1.5 V (slow, typ, fast) from 24.5 nA at ff 85 C and
leaves the trips within 1 mV. The table gives ``signoff sim`` figures of
the placed macro with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Attempt 4
     - Revised block
   * - stress_held, typ, 1.75 / 1.80 / 3.0 V (1.32 V)
     - 1.294 / 0.921 / 1.005 V
     - 1.295 / 0.925 / 1.006 V
   * - stress_held, slow
     - 0.840 / 0.818 / 0.960 V
     - 0.843 / 0.820 / 0.960 V
   * - stress_held, fast
     - 1.309 / 1.183 / 1.151 V
     - 1.313 / 1.184 / 1.154 V
   * - regulator_step, preset / from rest, typ (1.32 V)
     - 1.318 / 1.530 V
     - 1.262 / 1.529 V
   * - regulator_step, slow
     - 1.410 / 1.446 V
     - 1.590 / 1.444 V
   * - regulator_step, fast
     - 1.502 / 1.540 V
     - 1.386 / 1.537 V
   * - clamp_leak, typ / slow / fast (50 nA)
     - 23.6 / 12.4 / 55.8 nA
     - 18.8 / 8.8 / 48.1 nA
   * - clamp_leak, 30 samples at each corner
     - not run
     - 10 of 90 over the limit, up to 59.7 nA (fast)
   * - load at typ and slow, match unchanged (10.8 uA)
     - 12.56 and 10.88 uA
     - not run

stress_held is met at every corner and level. The other figures keep the
block out of the macro. The shunt alone draws 31 nA at fast and 1.60 V,
so the limiter has no room for the reference's current in mismatch. With
the actuator's capacitor left out the load at typ was 13.26 uA against
13.68 uA without the regulator (match unchanged). Scratch copies of that
run put 0.23 uA on the replica's current (164 nA average at the load
point) and 0.13 uA on the devices on mid1 carrying no current. A
match search with attempt 4 placed (``python3 -m fanrect.match -j 3`` on
the branch, 19.9 min) chose 0.34 pF and 54 nH, with a worst load of
10.73 uA at slow and 902 MHz, against 11.26 uA without the regulator. At
915 MHz that is 11.35 uA at slow and 12.86 uA at typ, 4 to 6 % below the
figures without the regulator, against a budget of 2 %.

The response was read from probe copies of the decks, with attempt 4
except where the revised block is named. At 1.75 V held the switch
reaches its on-point 38 cycles (typ) and 30 cycles (fast) after the
depth passes the trip. The comparator node o starts at VSTORE, because
the clamp's bias grows only with the replica current, and falls 0.55 V
on 12 to 21 fF with tens of nanoamperes of excess, and act then needs 42
fC from xo at up to 2.5 uA. Other sizes of xo, xad and xca and a cascode
on xo each moved stress_held by 25 mV or less, or moved the trip out of
its window, and a bias on act drew 39 nA or more standing. In the preset
step at typ and slow the largest voltage is mid1's positive swing, which
diode 2's forward drop sets while it recharges stage 1's output after
the drop, and it comes 14 and 23 cycles after the restore with the
watched depth still below the trip. With the revised block at slow,
VSTORE also climbs from 1.79 to 2.24 V during the 300 settling cycles
and to 2.46 V after the restore, because act reaches only 0.65 to 0.89
V, where the switch at ss and -20 C barely conducts, and the shunt
sense's detune output rises only about 0.35 V per microsecond (its
mirrors run on the tail's nanoamperes). From rest at typ, g0 reaches
0.52 V only after about 590 cycles, overshoots to 1.14 V and is still
0.73 V at the end of the run, and act first reaches 0.4 V near cycle
2040. The reference's nodes carry 0.6 pF (xcg) and 150 fF (xck) at a few
nanoamperes.

The stress run with the revised block placed gave 1.444 V at slow over
a settled run, and no figure at typ and fast, where VSTORE peaked at 2.23
and 2.44 V and still moved by 192 and 38 mV over the last 300 cycles.
On probe copies of the placed runs of attempt 4, the replica's devices
xr, xsa and xsb saw at most 1.31 V between any two terminals (typ and
slow from rest). benches/device_stress.spice does not take them yet. The
revised block stays in the tree unplaced. startup, wake and main were
not run with it placed.
