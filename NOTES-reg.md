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

## 10 Recorded attempt 3 (standing reference, commit 352487a)

The RF enable (y, e, xre, xel and the kick) is removed. A beta multiplier
runs from VSTORE at all times and sets both the bias of xa and, through
xp3, the threshold current. The threshold current still flows only while
the replica conducts, because without RF o rises to VSTORE and xp3 leaves
saturation. The shunt sense's detune output (wt-shunt, merged in a891a44)
now drives xmt.

| Group | Devices | Sizes and purpose |
|-------|---------|-------------------|
| Reference | xp1, xp2, xn1, xn2, xres | hv PMOS 0.5/2 um pair, hv NMOS 0.5/8 um and 2 x 0.5/8 um, rppd 0.5/6600 um (about 3 Mohm) |
| Start-up | xzu, xzd, xsu, xck | leakage pull-up, 1/16 mirror of xn1, 20/0.5 um pull-down on c, 150 fF from c to VSS |
| Threshold | xp3 | nine units of xp1 into o |
| Comparator | xa, xac, xcg | hv NMOS 2/8 um at four times xn1 with a 4/0.5 um self-cascode, 55 fF on g0 |
| Drive | xpl, xo, xad, xsk, xca | 0.3/0.45 um diode, 4.8/0.45 um copy (16 times), 0.15/16 um diode, one reference current as hold-down, 40 fF |

Actuator, replica and well switches are unchanged.

### 10.1 Standing current

The reference is the regulator's only current without RF. The table gives
the regulator alone (rf, mid1 and detune at VSS), DC, from a scratch deck
that includes spice/fanrect_regulator.spice under each corner's models.

| VSTORE | slow (ss, -20 C) | typ (tt, 25 C) | fast (ff, 85 C) | tt, 85 C | ff, 25 C |
|--------|------------------|----------------|-----------------|----------|----------|
| 1.0 V  | 10.7 nA          | 14.2 nA        | 22.4 nA         | 17.9 nA  | 16.5 nA  |
| 1.3 V  | 11.1 nA          | 14.6 nA        | 23.0 nA         | 18.2 nA  | 17.0 nA  |
| 1.5 V  | 11.3 nA          | 14.8 nA        | 23.2 nA         | 18.5 nA  | 17.2 nA  |
| 1.75 V | 11.5 nA          | 15.0 nA        | 23.6 nA         | 18.7 nA  | 17.5 nA  |
| 3.0 V  | 12.4 nA          | 15.9 nA        | 25.3 nA         | 19.7 nA  | 18.6 nA  |

At 1.0 V and ss -20 C the current is within 4 % of its 1.3 V value, so the
reference is in control there. Idle on the macro
(`signoff sim signoff/fanrect.toml idle --corner typ,fast --samples 0 -j 1`,
extracted core): iq 377.4 nA at typ and 632.3 nA at fast, pd_leak 36.6 nA
at typ and 57.3 nA at fast (attempt 2: 57.4 and 95.2 nA).

### 10.2 Trip

`signoff sim signoff/fanrect.toml regulator_trip --corner C --at vdd=V --samples 0`,
nominal, mV above the load-point depth:

| Corner | VSTORE 1.30 V | VSTORE 1.75 V    |
|--------|---------------|------------------|
| typ    | 23.0          | no trip by +3 dB |
| slow   | 10.2          | no trip by +3 dB |
| fast   | 29.2          | no trip by +3 dB |

In 30 mismatch samples at typ and 1.30 V
(`signoff sim signoff/fanrect.toml regulator_trip --corner typ --at vdd=1.30 --samples 30 -j 1`),
19 samples tripped between 9.6 and 31.8 mV (mean 20.8 mV, 13 of them
inside 20 to 45 mV) and 11 did not trip by +3 dB. The row is not met.

### 10.3 Stress

regulator_step (`signoff sim signoff/fanrect.toml regulator_step --corner typ --samples 0 -j 2`):
1.337 V from the settled preset (start 0) and 1.529 V from empty nodes
(start 1). Both miss 1.32 V. At fast the same bench (`--corner fast -j 1`)
gives 1.303 V (start 0, met) and 1.541 V (start 1).

regulator_sense (`signoff sim signoff/fanrect.toml regulator_sense --corner typ,slow,fast --samples 0 -j 1`):
h settles within 5 mV after 20 cycles at typ, 23 at slow and 17 at fast
(steps of 44.6, 45.8 and 43.3 mV). h moves by about 22 mV for the step,
and xa, at four times xn1, passes the change slowly.

stress_held (`signoff sim signoff/fanrect.toml stress_held --corner C --at vdd=1.75,1.80,3.0 --samples 0 -j 1`,
400 cycles, detune from the shunt sense):

| Corner | 1.75 V  | 1.80 V  | 3.0 V   |
|--------|---------|---------|---------|
| typ    | 1.297 V | 0.918 V | 1.005 V |
| slow   | 0.841 V | 0.818 V | 0.959 V |
| fast   | 1.349 V | 1.185 V | 1.145 V |

Only fast at 1.75 V misses 1.32 V. With the window starting at cycle 120
instead of 0 the same run reads 1.172 V, so the peak comes between cycles
60 and 120, before the loop has pulled the depth down.

stress (`signoff sim signoff/fanrect.toml stress --corner C --samples 0 -j 1`, 2400 cycles):

| Corner | vmax_v  | VSTORE end | VSTORE peak | Drift, last 300 cycles  |
|--------|---------|------------|-------------|-------------------------|
| typ    | none    | 1.853 V    | 2.226 V     | 157.3 mV, not settled   |
| slow   | 1.445 V | 1.760 V    | 1.791 V     | 14.2 mV                 |
| fast   | 1.542 V | 1.604 V    | 2.453 V     | 18.5 mV                 |

### 10.4 Design failures met in attempt 3

**Threshold current over corners.** With h held by xa at eight times xn1,
the replica's average current 32 mV above the load-point depth (1.30 V,
o held at VSTORE - 0.2 V) is 0.150 / 0.172 / 0.203 uA at slow / typ / fast,
so the threshold must rise 1.36 times from slow to fast. The window of
20 to 45 mV spans only about 20 % of current, because h falls by about
nVT for every e-fold of the replica current and the trip moves about
127 mV per e-fold. The beta multiplier with rppd rises 1.75 times, so
slow trips low and fast high. An lv NMOS in triode (0.15/10 um, gate on
g0) in series with xres cut the rise to 1.46 to 1.52 times in a
transient start, but it adds a second stable state at ss -20 C (g0 at
0.43 V, a few pA), which the operating point finds and the start-up
cannot leave. It was dropped. Short hv PMOS units for xp1 against long
units for xp3 give the same correction (ratio 0.82 from slow to fast at
0.5/0.8 um against 0.5/3 um), but need 136 units on o.

**Zero-current state.** The operating point found the beta multiplier
off at typ (c at VSTORE - 0.36 V). xzu, xzd and xsu fix this at every
corner from 1.0 to 3.0 V.

**Comparator node o.** Below the threshold xp3 leaves saturation and o
sits at VSTORE, and the drive starts only once o has fallen to xpl's knee
(0.45 to 0.6 V below VSTORE). Near the threshold the excess current is a
few nA, so on regulator_trip's 3 dB ramp o lags by 100 cycles or more,
and the trip reading jumps with small changes of xp3 (typ, 1.30 V, rppd
6000 um: 17.5 mV with eight units, no trip with ten). Any path that holds
o near the knee also carries the threshold current without RF, so none
was added.

**VSTORE dependence.** At the same sizes the trip at 1.75 V lies about
14 mV above the one at 1.30 V (typ, eight units: 17.5 and 31.8 mV), and
the self-cascode on xa did not remove it. h sits about 9 mV higher at
1.75 V, so the replica passes about 20 % less at the same depth. The
cause was not found.

**Late action at fast.** In stress_held at fast and 1.75 V the depth
passes 0.62 V by cycle 20, but o leaves VSTORE only after cycle 40 and
the switch drives after cycle 60. At 0 dBm h falls by 0.19 V and g0 by
60 mV, because h's average couples through xa's gate capacitance and is
rectified in xn1, so xa compresses the replica's current. A stiffer xa
(8/8 um, its gate fed from g0 through 1.2 Mohm with 100 fF) left the
figure at 1.349 V, as did a 20 fF xca, a 32-times xo and seven units in
xp3.

### 10.5 Off-state cost

harvest (`signoff sim signoff/fanrect.toml harvest --corner typ --samples 0 -j 1`,
match unchanged): load 12.72 uA (13.68 uA without the regulator, section 7, -7.0 %)
and sens 4.61 uA (5.23 uA, -11.8 %). The pce row reads 16.5 % in the same
run. `make match` was not run, because the trip and stress rows are not
met, so the cost after a new match is unknown.
