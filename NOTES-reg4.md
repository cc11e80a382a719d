# RF regulator, attempt 4

## 1 Design

The fourth attempt keeps the ports (`rf mid1 vstore detune vss`), the
actuator, the beta-multiplier reference and the replica xr (lv PMOS
0.6/0.3 um from h into mid1 in a switched well) of attempt 3. It changes
the comparator and the drive in spice/fanrect_regulator.spice.

The comparator node o is clamped near the knee of xpl whenever the
replica runs below the threshold. xcf takes the surplus of xp3 into h,
and its gate vb sits two PMOS drops under VSTORE on the stack xb1, xb2,
which xab biases from the replica's own current. The clamp therefore
draws nothing without RF, and o no longer slews from VSTORE to the knee
on a few nanoamperes. Because xcf feeds h, the replica carries about the
threshold current below the threshold.

The changed devices are listed in the following table.

| Device | Attempt 3 | Attempt 4 | Reason |
|--------|-----------|-----------|--------|
| xa | hv NMOS 2/8 um, 4 fingers, through the cascode xac | 1.4/0.7 um, 4 fingers, drain at o | the length sets the corner tracking, and the 8 um channel settled slowly |
| xac | hv NMOS 4/0.5 um | removed | xa's drain now sits at o, which the clamp holds near the knee |
| xp3 | 9 units | 19 units | the threshold of attempt 3 lay below the load point |
| xab, xb1, xb2, xcf | none | 0.15/2 um, three 0.3/0.45 um hv PMOS | clamp of o from the replica's current |
| xch | 30 fF | 3.4 fF | h recovers within the cycle |
| xcg | 55 fF | 0.6 pF | keeps h's ripple out of g0 |
| xad | hv NMOS 0.15/16 um | 0.5/0.45 um | a fortieth of the switch, so the drive mirrors it |
| xsk | 0.5/8 um | 0.5/8 um, 2 fingers | unchanged width |
| xres | rppd 6600 um | 7260 um | standing current at ff 85 C |

## 2 Results

Every figure in the next table is from `signoff sim` on the schematic
regulator with the extracted stage, without mismatch:
`signoff sim signoff/fanrect.toml regulator_trip --corner typ,slow,fast --samples 0 -j 6`
and `signoff sim signoff/fanrect.toml regulator_sense --corner typ,slow,fast --samples 0 -j 3`.

| Figure (limit) | typ | slow | fast |
|----------------|-----|------|------|
| regulator_trip at 1.30 V (20 to 45 mV) | 27.1 mV | 22.8 mV | 32.1 mV |
| regulator_trip at 1.75 V (20 to 45 mV) | 35.9 mV | 31.6 mV | 42.3 mV |
| switch copy at the load point, 1.30 V | 34 nA | 34 nA | 24 nA |
| regulator_sense (2 cycles) | 28 | 0 | 14 |

The trip row is met at the three corners. The sense row is not. The
slow figure of 0 cycles is no pass, because h moved by only 4.9 mV
(0.1472 to 0.1521 V) for a 45.8 mV step.

The standing current was taken from a scratch DC deck of the block with
rf, mid1 and detune at VSS. It is given in the following table, against
40 nA at 1.5 V and 25 C and 25 nA at 85 C.

| VSTORE | typ, 25 C | slow, -20 C | fast, 85 C | typ, 85 C |
|--------|-----------|-------------|------------|-----------|
| 1.0 V | 12.9 nA | 9.6 nA | 23.4 nA | 17.5 nA |
| 1.5 V | 13.5 nA | 10.1 nA | 24.5 nA | 18.2 nA |
| 3.0 V | 14.7 nA | 11.0 nA | 28.0 nA | 20.0 nA |

A scratch copy of the trip bench at ss, -20 C and VSTORE = 1.0 V gave a
trip of 17.1 mV with the switch copy at 33 nA at the load point, so the
regulator is in control at 1.0 V. In scratch copies of the trip bench at 1.75 V the
largest voltage across xr was 0.96 V (slow) and across its well switches
0.93 V, within the 1.32 V allowed for lv devices on mid1. Stress levels
of RF were not checked. There the stack xb1, xb2 has no
headroom, vb falls to VSS and o slews for about 150 cycles before the
drive starts.

## 3 Design failures met

### 3.1 Threshold of attempt 3 below the load point

With o held at VSTORE - 0.5 V in a scratch copy of the trip bench, the
replica's average current at the load point was 120, 105 and 152 nA
(typ, slow, fast, 1.30 V). xp3 with nine units carried 64.5, 49.9 and
88.3 nA in a scratch DC deck. o therefore fell at constant depth
(1.30 to 1.10 V between cycles 40 and 120 at typ), and the recorded
trips were the time o took to slew to xpl's knee. At 1.75 V o must fall
about 0.45 V further, which is why no trip came within the ramp. xp3 now
has 19 units and the clamp holds o near the knee.

### 3.2 Slow held node from xa's long channel

With xch removed, h still settled over 8 to 12 cycles, while its ripple
showed only about 2 fF on the node. Shortening xa to 0.5/2 um gave 2, 0
and 2 cycles, so the settling came from the 8 um channel of xa in weak
inversion. The cascode's drain node and g0 moved too little to account
for it.

### 3.3 Short xa and small xch leave h without the depth

Once xa is short and xch small, h recovers within the cycle to xa's
cut-off, and its value at the end of the cycle no longer carries the
depth. With xa at 2/1 um and 3.4 fF, the sense bench printed 2, 2 and 2
cycles, but h moved only 3.3 mV (130.6 to 127.3 mV at typ) for a 44.5 mV
step. That result was not taken as a pass. With 30 fF on h, h held, but
the trip fell to 7.2, 6.5 and 8.1 mV at 1.30 V, because the replica's
average current depends on h's ripple.

### 3.4 Corner tracking set by xa's length

The beta multiplier rises 1.77 times from slow to fast (xp3 in the DC
deck), where the replica's current at 25 mV above the load point rises
1.34 times. xa's length compensates it. With 19 units of xp3 the trips
at 1.30 V (typ, slow, fast) were:

| xa | typ | slow | fast |
|----|-----|------|------|
| 2/1 um, 4 fingers | 14.0 mV | 1.4 mV | 27.4 mV |
| 1.6/0.8 um, 4 fingers | 25.1 mV | 16.0 mV | 34.6 mV |
| 1.4/0.7 um, 4 fingers | 30.4 mV | 25.9 mV | 35.5 mV |
| 1/0.5 um, 4 fingers | 31.3 mV | no trip | 10.8 mV |

### 3.5 Clamp drew standing current

With xcf returned to VSS, xab's leakage without RF pulled vb low enough
for xcf to pass part of xp3's current, and the block drew 33.7 nA at ff,
85 C and 1.5 V. Returning xcf into h gave 27.3 nA, because the path now
ends in the replica, and 10 % more rppd gave 24.5 nA. Four units of xp3
were added back to keep the trip.

### 3.6 Held value still slow

Below the threshold h is fed by xcf, so its end-of-cycle value follows
the clamp's nodes o and vb, which settle over 14 to 28 cycles. The sense
row stays unmet.

## 4 Mismatch

The trip row was also run with 30 mismatch samples at each corner:
`signoff sim signoff/fanrect.toml regulator_trip --corner typ,slow,fast --samples 30 -j 5`.
The tool ran the samples at 1.30 V only. The spread is given in the
following table, where "no trip" means that the switch copy stayed under
10 uA through the 3 dB ramp while it was off at the load point.

| Corner | Samples with a trip | Trip range | No trip |
|--------|---------------------|------------|---------|
| typ | 19 | 9.9 to 34.3 mV | 11 |
| slow | 19 | 4.3 to 28.5 mV | 11 |
| fast | 19 | 14.6 to 39.8 mV | 11 |

The same eleven samples fail at every corner, so the spread comes from
device mismatch and not from the corner. The likely sources are the
small 0.3/0.45 um devices of the clamp and of xpl, whose offsets shift
the knee against the clamp, and the short xa. The mismatch of the trip
was not analysed further, and the row holds only without mismatch.
