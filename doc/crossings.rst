..
   ----------------------------------------------------------------------
   crossings.rst  block runs at the corner crossings
   ----------------------------------------------------------------------

==================
fanrect crossings
==================

1 Corners
=========

Each block's shortest bench was run once, outside CI, at the crossings
that the ranges allow. crossings/crossings.toml adds them to the
project's corners. The table gives each crossing.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Temperature
     - rhigh and cap_cmim
   * - ss_cold_low
     - ss
     - -20 C
     - bcs (low)
   * - ff_hot_high
     - ff
     - 85 C
     - wcs (high)
   * - sf
     - sf
     - 25 C
     - typical
   * - fs
     - fs
     - 25 C
     - typical

2 Detector and switch
=====================

The detector figures come from
``signoff sim crossings/crossings.toml pgood collapse idle --corner
ss_cold_low,ff_hot_high,sf,fs --samples 0 -j 4``, with the detector's
schematic and, in collapse and idle, the extracted core, on the tree of
the reference split of design failures 2.11. At ff_hot_high the lowest
VSTORE was also run (``--at vdd=0.8``) and gave iq 117 nA and pd_leak
12.5 nA. Every run showed no extra PGOOD edge and an open switch after
the fall, and every row is met. The rising and falling figures are the
pgood bench's 18 V/ms sweep.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rising (V)
     - Falling (V)
     - Hysteresis (mV)
     - Collapse (V)
     - iq (nA)
     - pd_leak (nA)
   * - ss_cold_low
     - 1.416
     - 0.990
     - 426
     - 0.895
     - 375
     - 9.7
   * - ff_hot_high
     - 1.371
     - 0.929
     - 442
     - 1.003
     - 392
     - 34.7
   * - sf
     - 1.422
     - 0.992
     - 429
     - 0.981
     - 339
     - 19.0
   * - fs
     - 1.351
     - 0.931
     - 419
     - 0.949
     - 368
     - 17.8

The pd_leak row forces 85 C, so pd_leak was not taken cold.

The static thresholds come from the pgood_static bench (0.1 V/ms) on the
detector's schematic, with 30 mismatch samples at each process corner at both ends of -20 to 85 C,
each with its own corner's passives: ``signoff sim signoff/fanrect.toml
pgood_static --corner typ,slow,fast --at temp=-20,85 -j 5``. Every one
of the 180 runs lies within the specification's limits for both
thresholds and the hysteresis.

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - Rising (V)
     - Falling (V)
     - Hysteresis (mV)
   * - tt, -20 C
     - 1.246 to 1.379
     - 0.926 to 1.056
     - 283 to 353
   * - tt, 85 C
     - 1.362 to 1.474
     - 0.959 to 1.074
     - 368 to 429
   * - ss, -20 C
     - 1.300 to 1.433
     - 0.981 to 1.113
     - 282 to 352
   * - ss, 85 C
     - 1.426 to 1.539
     - 1.019 to 1.137
     - 371 to 432
   * - ff, -20 C
     - 1.183 to 1.315
     - 0.865 to 0.991
     - 283 to 353
   * - ff, 85 C
     - 1.284 to 1.394
     - 0.889 to 0.999
     - 362 to 422

3 Rectifier stage
=================

The stage figures come from
``signoff sim crossings/crossings.toml stage --corner
typ,ss_cold_low,ff_hot_high,sf,fs --samples 0 -j 2`` on the drawn and
extracted stage with its well junctions beside it, with the L-match of
the extracted core (0.39 pF, 51 nH). The run was made on the tree of
the merge of the benches' operating points. At ss_cold_low the
operating-level run and one swept-level run fell back to ngspice's
transient operating point. The stage outputs are held by sources there,
so only the middle nodes and the wells start from it, and the figures
are averaged over cycles 200 to 300. The table gives the figures at
-10 dBm with the chain held at 0.433, 0.867 and 1.30 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peak drop (mV)
     - Forward (uA)
     - Reverse (nA)
     - Ratio (decades)
     - G_in (uS)
     - C_in (fF)
   * - typ
     - 558.1
     - 14.30
     - 0.150
     - 4.98
     - 68.9
     - 69.2
   * - ss_cold_low
     - 613.5
     - 12.31
     - 0.0036
     - 6.54
     - 55.6
     - 67.8
   * - ff_hot_high
     - 485.7
     - 16.80
     - 12.03
     - 3.15
     - 88.4
     - 71.0
   * - sf
     - 535.5
     - 15.03
     - 0.342
     - 4.64
     - 74.4
     - 69.5
   * - fs
     - 579.6
     - 13.60
     - 0.066
     - 5.31
     - 63.9
     - 68.9

The load current at the band edges was taken on the extracted core with
the frozen match, by ``signoff sim signoff/fanrect.toml harvest --corner
slow,typ --at pin=-10 --at vdd=1.3 --at closed=1 --at
freq=902e6,928e6``: 11.35 and 11.26 uA at slow, 13.34 and 13.04 uA at
typ (902 and 928 MHz), against 10.8 uA.

4 Limiter
=========

The limiter's DC figures come from ``signoff sim crossings/crossings.toml
clamp --corner ss_cold_low,ff_hot_high,sf,fs --samples 0 -j 3`` on the
limiter's schematic, with no mismatch. Every figure meets clamp_leak and
clamp_level, and the current at 3.0 V stays under the overvolt limit of
3.0 mA. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Current at 1.60 V (nA)
     - Onset at 1 uA (V)
     - VSTORE at 0.5 mA (V)
     - Current at 3.0 V (mA)
     - Detune gap (mV)
   * - ss_cold_low
     - 2.20
     - 1.695
     - 1.797
     - 2.41
     - 34.8
   * - ff_hot_high
     - 31.2
     - 1.733
     - 1.860
     - 2.15
     - 44.3
   * - sf
     - 9.19
     - 1.716
     - 1.831
     - 2.23
     - 38.9
   * - fs
     - 11.8
     - 1.724
     - 1.834
     - 2.35
     - 39.9

The loop's margin at the same crossings comes from ``signoff sim
crossings/crossings.toml limiter_loop --corner
ss_cold_low,ff_hot_high,sf,fs --at iclamp=1e-5,1e-4,5e-4 --at
cext=0,1e-9,1e-8,1e-7,1e-6,1e-5 -j 3`` (limiter schematic with the
extracted core). The table gives the smallest margin at each crossing
with 1 nF to 10 uF outside, its case, and the smallest with the on-chip
store alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Smallest margin, 1 nF to 10 uF outside (deg)
     - Case
     - Smallest margin, on-chip store alone (deg)
   * - ss_cold_low
     - 51.2
     - 10 nF, 100 uA
     - 92.7
   * - ff_hot_high
     - 49.8
     - 1 nF, 100 uA
     - 84.2
   * - sf
     - 50.1
     - 1 nF, 10 uA
     - 90.4
   * - fs
     - 50.0
     - 1 nF, 10 uA
     - 89.0

The kick bench at the crossings (``signoff sim crossings/crossings.toml
limiter_kick --corner ss_cold_low,ff_hot_high,sf,fs --samples 0 -j 3``,
10 nF, 100 nF and 1 uF outside) gives a ring ratio of 8.7e-4 at most,
against at most 0.1 in limiter_ring.

The margin was also taken in mismatch, at 10 and 100 uA with 1, 10 and
100 nF outside and 30 samples at each of typ, slow and fast, from a
scratch configuration outside the project that adds a 30-sample row on
the limiter_loop bench. All 540 runs printed a margin, and the smallest
were 48.4 deg (typ), 49.2 deg (slow) and 48.7 deg (fast). The 500 uA
case and the larger stores were not run in mismatch.

The stress run at the band edges came from ``signoff sim
signoff/fanrect.toml stress --corner typ --at freq=902e6,928e6
--samples 0 -j 2`` on the extracted core with the storage-node limiter
alone. It gave 1.542 V at 902 MHz and 1.540 V at 928 MHz, with VSTORE
peaking at 2.100 and 2.098 V, against 1.542 V at 915 MHz in the last CI
run. The row's limit of 1.32 V is missed at both edges, as at
915 MHz. These runs used the limiter before commit a71ef8a and were not
made again, since the stress run with the present limiter prints no
settled figure at 915 MHz either.

5 RF regulator
==============

The regulator is not placed in the macro, so its crossings were run on
its trip bench, which holds stage 1 with the regulator and the match and
holds the stage outputs at one, two and three times VSTORE / 3. The
figures come from ``signoff sim crossings/crossings.toml regulator_trip
--corner ss_cold_low,ff_hot_high,sf,fs --samples 0 -j 8``, from
``signoff sim signoff/fanrect.toml regulator_trip --corner typ --at
temp=-20,85 --samples 0 -j 4`` and from ``signoff sim
signoff/fanrect.toml regulator_trip --corner typ,slow,fast --at
freq=902e6,928e6 --samples 0 -j 8``, on the extracted stage with the
schematic regulator of design failure 9.13. The trip is the depth of
mid1 at the switch's on-point less its depth at -10 dBm, against a window
of 20 to 45 mV. "No trip" means that the 3 dB ramp ended before the
on-point.

.. list-table::
   :header-rows: 1

   * - Case
     - Load-point depth (mV)
     - Trip at 1.30 V (mV)
     - Trip at 1.75 V (mV)
   * - ss_cold_low
     - 609.4
     - 32.0
     - no trip
   * - ff_hot_high
     - 481.5
     - 24.5
     - 34.7
   * - sf
     - 531.2
     - 31.5
     - 38.5
   * - fs
     - 574.9
     - 23.3
     - 32.7
   * - typ at -20 C
     - 568.0
     - 21.7
     - 28.5
   * - typ at 85 C
     - 527.6
     - 36.0
     - no trip
   * - typ at 902 / 928 MHz
     - 555.5 / 548.5
     - 25.3 / 32.9
     - 34.3 / no trip
   * - slow at 902 / 928 MHz
     - 611.5 / 604.4
     - 20.2 / 27.6
     - 29.6 / no trip
   * - fast at 902 / 928 MHz
     - 482.5 / 476.0
     - 31.4 / 38.1
     - 39.6 / no trip

Every case at 1.30 V lies inside the window. At 1.75 V the trip lies 7
to 10 mV higher, and five cases ran past the ramp, so the window is
missed there. Design failure 9.12 gives the cause.
