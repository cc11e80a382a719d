# RF regulator: design failures met

All figures are from the schematic regulator with the extracted stage
(signoff sim, one run a corner unless a sample count is given). The
reduced deck is benches/regulator_trip.sp with its drive held, or a scratch
copy of it with the regulator's inner nodes written out.

## 1 Replica current is not recovered in full

The brief expected charge taken from VSTORE through the replica into mid1 to
be pumped back by the chain. On the reduced deck at typ, -10 dBm and 0.4333 V
on stage 1's output, 1 uA forced into mid1 raised stage 1's output current by
0.50 uA (14.78 to 15.28 uA), so half of it is lost. A peak comparison needs a
pull-up of D_th x W_r flowing whenever RF is present (about 4 uA for a 0.6 um
replica at the 6.5 uA/um that sits 20 to 45 mV above the load point), which
costs about 2 uA of the load row. The regulator therefore compares the
replica's average current with a threshold current instead. Stage 1's pass
device carries 137.5 uA peak and 14.8 uA average at the load point (typ), with
a half-height width of 0.17 ns.

## 2 Comparator node too slow to move on the dip's charge

The first comparator sourced 1.8 uA into its output node o through 20 um
devices. The replica moves about 0.2 to 0.5 fC a dip, and o fell by 12 mV
over 300 cycles while the depth rose by 120 mV (typ), so the switch never
turned on. Fix: a threshold current near the chain's average scaled by
W_r / W_p (0.45 uA for 0.6 um), and small devices on o.

## 3 Relaxation oscillation with an integrating drive

With o integrating and only a weak pull-down on the switch gate act, act ran
to VSTORE, the depth fell from 0.61 to 0.03 V, and the loop released again
within about 50 cycles (typ). Fix: the excess current flows in a
diode-connected PMOS (xpl), xo copies it eight times, and a diode-connected
hv NMOS (xad) turns it back into a gate voltage, so the drive is
proportional.

## 4 Switch gate pumped by x

The 20 um switch's drain overlap coupled x into act, which rippled from 0.06
to 0.43 V each cycle, turned the switch on at x's negative peaks, and held x's
low peak at -0.2 V at the load point (typ). Fix: 100 fF on act and a 0.1 uA
hold-down (xsk).

## 5 RF enable and start-up depend on x

The enable e rectifies the top of x. x's mean takes microseconds to rise to
VSTORE less a threshold plus the RF peak, so the trip bench starts x at VSTORE
with .ic, and in a cold start the reference comes up late. At 0 dBm with
VSTORE at 1.86 V (typ, reduced deck) the regulator held the depth at 0.57 to
0.60 V, but the detuned x peaked at only 1.2 V, e fell from 1.3 to 0.18 V
within 200 cycles, the reference stopped and act stayed high on its hold
capacitor. A separate node y on 25 fF from rf kept e up, but the start-up
kick from y did not start the reference within 370 cycles. Not fixed.

## 6 Reference headroom

The Vgs / R reference uses an hv NMOS, an hv follower and hv PMOS mirrors, and
needs about 1.3 V at typ. Its current against VSTORE (DC, enable held on):

| VSTORE | typ   | slow (ss, -20 C, wcs) | fast (ff, 85 C, bcs) |
|--------|-------|-----------------------|----------------------|
| 1.0 V  | 43 nA | 24 nA                 | 79 nA                |
| 1.2 V  | 67 nA | 42 nA                 | 112 nA               |
| 1.4 V  | 89 nA | 61 nA                 | 121 nA               |
| 1.8 V  | 93 nA | 75 nA                 | 121 nA               |

The trip therefore moves with VSTORE. An lv NMOS at the bottom of the loop
lowers the stack by about 0.2 V, but the three start-up forms tried either
left the loop stuck with b at e less a threshold (about 0.4 V, the hv follower
off) or forced a from e, which sets the current by e. The supply row (in
control from VSTORE = 1.0 V at ss and -20 C) is not met by a reference on
VSTORE with hv PMOS mirrors.

## 7 Recorded attempt 1 (commit 634c4ed as merged in e09fe57)

Trip (regulator_trip, nominal, mV above the load-point depth):

| Corner | VSTORE 1.30 V    | VSTORE 1.75 V |
|--------|------------------|---------------|
| typ    | 29.2             | 17.3          |
| slow   | no trip by +3 dB | 13.9          |
| fast   | no trip by +3 dB | 20.2          |

In 30 mismatch samples at typ, 20 samples at 1.30 V tripped between -0.9 and
39.9 mV (mean 19.9 mV) and 10 did not trip by +3 dB; at 1.75 V, 29 tripped
between -4.2 and 38.5 mV (mean 16.1 mV) and one did not. The 0.5 um mirrors
and the comparator pair, not the replica, set most of that spread. The bench
takes about 19 s of CPU a run against its 10 s budget (370 cycles with all
three stages, which keep the load-point depth flat with VSTORE: 553.8 mV at
1.30 V and 551.9 mV at 1.75 V at typ).

Stress (benches/stress.sp from wt-shunt, 2400 cycles, detune input tied to
VSS, device list of the six diodes only):

| Corner | vmax_v  | VSTORE end | VSTORE peak | Drift, last 300 cycles |
|--------|---------|------------|-------------|------------------------|
| typ    | 1.573 V | 1.862 V    | 2.234 V     | 11.4 mV                |
| slow   | none    | 1.732 V    | 2.152 V     | 21.6 mV, not settled   |
| fast   | none    | 1.831 V    | 2.222 V     | 25.3 mV, not settled   |

Without the regulator the typ figure was 1.542 V. The store overshoots to
about 2.2 V at every corner, so the shunt and not the regulator sets the
settled state.

Off-state cost at typ with the match unchanged: load 13.68 to 12.44 uA
(-9.0 %) and sens 5.23 to 4.20 uA (-19.8 %). Besides the capacitance on rf,
the reference and threshold currents (0.3 to 0.45 uA) are drawn from VSTORE
while RF is present.

Idle: iq 376.3 nA at typ (361.0 nA without the regulator), pd_leak 48.0 nA at
typ (17.2 nA without), 81.9 nA at fast and 28.6 nA at slow. The regulator's
share under PD at 85 C is over its 30 nA, through xhx, x, xre, e and xel.

Start-up at slow, -10 dBm: 3213 cycles (limit 4000), no false edges.

Sense (regulator_sense, 1.30 V, held value h sampled before each dip, limit
2 cycles):

| Corner | Step in depth | Cycles to within 5 mV |
|--------|---------------|-----------------------|
| typ    | 44.7 mV       | 3                     |
| slow   | 46.5 mV       | 38, reference not running |
| fast   | 42.5 mV       | 1                     |

## 8 Recorded attempt 2 (y enable and a fast start-up)

Attempt 1 held the depth only after 160 cycles in stress_held at typ and
1.75 V, while the field is fully on after 60, so its worst device voltage
(1.411 V) came before the regulator acted. Attempt 2 takes the enable from
y (25 fF from rf, no switch on it), speeds e up (15 fF, a 1 um rectifier),
and starts the reference with a 15 fF kick from e into b and a pull-down on
c. The switch then engages after about 70 cycles instead of 160, still after
the field is up, and stress_held at typ stayed at 1.410 V (1.75 V), 1.427 V
(1.80 V) and 1.853 V (3.0 V, detune input tied to VSS).

Trip (nominal, mV):

| Corner | VSTORE 1.30 V    | VSTORE 1.75 V |
|--------|------------------|---------------|
| typ    | 22.3             | 8.4           |
| slow   | no trip by +3 dB | -14.9         |
| fast   | no trip by +3 dB | 18.9          |

The kick and the pull-down leave the reference's resistor voltage set partly
by e at 1.75 V, so the threshold falls with VSTORE faster than in attempt 1.

Stress (2400 cycles, as attempt 1):

| Corner | vmax_v  | VSTORE end | VSTORE peak | Drift, last 300 cycles |
|--------|---------|------------|-------------|------------------------|
| typ    | none    | 1.867 V    | 2.020 V     | 53.8 mV, not settled   |
| slow   | 1.450 V | 1.830 V    | 1.917 V     | 15.0 mV                |
| fast   | none    | 1.770 V    | 2.162 V     | 47.6 mV, not settled   |

The store overshoots less than in attempt 1, but the regulated state
wanders by 50 mV at typ and fast, so the row prints no figure there.

Off-state cost at typ with the match unchanged: load 12.14 uA (-11.2 %) and
sens 4.28 uA (-18.2 %). Idle: iq 391.0 nA at typ and 670.2 nA at fast,
pd_leak 57.4 nA at typ and 95.2 nA at fast, over the regulator's 30 nA share
at 85 C because VSTORE, xhy, y, xre, e and xel form a path of two hv
thresholds.

## 9 What is left

A detector whose bias runs only with RF needs about 100 cycles to come alive
at 0.1 uA, and the field in stress and stress_held is up after 60. The
reference must also hold its current from VSTORE = 1.0 V at ss and -20 C,
which a Vgs / R loop with hv PMOS mirrors cannot. Either needs a different
reference (for instance one on lv devices below a local clamp), and the
trip's mismatch spread (about 40 mV at typ) needs larger mirrors and pair.
