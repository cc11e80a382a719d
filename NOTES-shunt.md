# Shunt trip stage, detune output and stress benches

Every figure below comes from `signoff sim signoff/fanrect.toml BENCH`
with the command given, run in this worktree. Benches that place the
macro ran on the drawn core from `make gds` (extracted, parasitics "c")
with the limiter, detector, switch and store as schematic. The clamp,
limiter_loop and limiter_ramp benches are schematic only. No RF
regulator was in any run.

## 1 Detune output of the shunt sense

fanrect_shunt_sense gains the port detune (`vstore drive detune vss`).
The hv current of the trip pair feeds detune first, where xnd (19.8/2 um)
sinks 1.65 times the lv current. Above that the excess spills through the
cascode xsp into the shunt gate, where xnf (8.1/8 um) sinks the rest.
Detune therefore trips first, and the gap to the shunt's trip depends
only on the ratio of xnf to xnd. The divider, the pair and the mirror
inputs are common to both trips. fanrect_limiter carries the net detune
for the regulator's xreg.

Both onsets are taken at 1 uA, the shunt's from the limiter current and
the switch's from a copy of the regulator switch (sg13_hv_nmos
10/0.45 um, 0.1 V on its drain) whose gate follows detune through a
buffer. The clamp bench prints onset_v, detune_onset_v and detune_gap_mv
from a 0.1 mV sweep over both onsets.

The table gives the 30-sample runs of the committed sizes (94a541c,
`signoff sim signoff/fanrect.toml clamp --corner typ,slow,fast --samples 30 -j 1`).

| Corner | Gap (mV) | Gap sigma (mV) | Detune onset (V) | clamp_level (V) | clamp_leak (nA) |
|--------|----------|----------------|------------------|-----------------|-----------------|
| typ    | 36.1 to 42.2 | 1.35 | 1.687 to 1.796 | 1.727 to 1.837 | 8.9 to 10.5 |
| slow   | 31.7 to 37.3 | 1.32 | 1.654 to 1.759 | 1.689 to 1.796 | 1.8 to 2.4 |
| fast   | 41.3 to 47.9 | 1.40 | 1.692 to 1.810 | 1.738 to 1.858 | 29.3 to 32.1 |

clamp_leak and clamp_level are met in every sample at every corner. The
other limiter rows at the same sizes, without mismatch:

| Row or figure | typ | slow | fast |
|---------------|-----|------|------|
| limiter_pm, 10 / 100 / 500 uA (deg) | 97.1 / 108.0 / 109.1 | 105.3 / 105.8 / 106.5 | 58.7 / 109.2 / 111.3 |
| overvolt (mA) | 2.287 | 2.090 | 2.474 |
| iq, PD low, 1.5 V (nA) | 363 | 245 | 610 |
| Sense current at 1.5 V (nA) | 5.7 | 0.8 | 22 |

pd_leak is 34.6 nA at fast and 85 C. The iq and pd_leak figures come
from `signoff sim signoff/fanrect.toml idle --corner typ,slow,fast --samples 0 -j 2`
at cef6346, whose sense differs only in xnf's width.

The specification's sense form (a diode stack into rhigh) was not tried.

## 2 Design failures met

### 2.1 Gap proportional to absolute temperature

Cause: with xnd and xnf of equal length the gap is 4 n kT/q times the
log of the current ratio, so it grew 1.42 times from slow (-20 C) to
fast (85 C). With xnd 6/2 and xnf 2/2 um the nominal gap was 46, 55 and
67 mV (slow, typ, fast), and with xne, xnd and xnf at 12, 19.8 and 4.2 um
(all 2 um long) the 30-sample runs gave 29.6 to 39.3 mV at slow and
44.3 to 53.6 mV at fast, outside 30 to 50 mV at both ends.

Fix: xnf is 8 um long, where its threshold is lower than that of the
2 um xnd, so its share falls with temperature. The gap then grows 1.29
times over the same span, and the larger area brought the sigma from 2.4
to 1.3 mV. A trial with xne and xnd 1 um long and xnf 2 um gave 1.23,
but the narrow xnf it needs would have raised the sigma.

### 2.2 Pole in the spill path

Cause: the cascode xsp carries about 1 nA at fast and 85 C, and with
the capacitance on detune it puts a pole near 50 kHz in the loop.
limiter_pm at fast and 10 uA fell from 52.2 deg (5508f2f) to 16.1 deg
(xnf 2 um long) and 28.9 deg (xnf 8 um long)
(`signoff sim signoff/fanrect.toml limiter_loop --corner typ,slow,fast --samples 0 -j 2`).

Fix: xcs (20 fF) from detune to drive carries the signal around the
pole, which gave 50 deg. With xsp's gate on e (2.4) it is 58.7 deg.

### 2.3 limiter_loop lost its operating point

Cause: the spill raised the loop's DC gain from about 73 dB to 89 to
101 dB. The bench held VSTORE at the swept clamp level through 1 MH, and
the fresh operating point at that level landed at 0.0015 uA or 166 uA
instead of the set current at slow, so pm_deg was not printed. Passing
the level in two parts to keep 0.1 uV, starting Newton from the sweep's
solution, reltol 1e-6 and abstol 1e-15 each failed at some corner.

Fix: the clamp current now comes from a current source, and a bench
element sinks 1 mA/V above 2.0 V so that Newton cannot settle near 10 V
with the shunt off. All nine points print a margin, in 9 s for all nine.

### 2.4 Spill cascode gate on a divider tap

Cause: with xsp's gate on n2, detune's swing reached the tap through the
gate capacitance. Fix: the gate is on e, a mirror node of low impedance.
The gap moved by about -4 mV, and xnf was widened again to centre it.

### 2.5 Shunt draw on a fast VSTORE rise

The new bench limiter_ramp drives the limiter alone with VSTORE from 0
to 1.45 V in {tramp} and prints the mean current between 1.12 and 1.25 V
and the peak over the ramp
(`signoff sim signoff/fanrect.toml limiter_ramp --corner slow,typ,fast --samples 0 -j 1`,
2.2 us unless noted). About 0.4 to 0.7 uA of each figure is the
limiter's capacitors.

| Sense | slow | typ | fast |
|-------|------|-----|------|
| 8bca93b, mean 1.12 to 1.25 V | 4.83 uA | 0.59 uA | 0.59 uA |
| 5508f2f, mean 1.12 to 1.25 V | 7.53 uA | 0.61 uA | 0.57 uA |
| cc45876, mean 1.12 to 1.25 V | 0.87 uA | 6.72 uA | 0.62 uA |
| the same, mean 1.3 to 1.4 V, 3.3 us ramp | 12.5 uA | - | - |
| 94a541c, mean 1.12 to 1.25 V | 0.31 uA | 0.63 uA | 0.58 uA |
| 94a541c, peak over the ramp | 0.71 uA | 0.75 uA | 0.62 uA |

Cause: until the mirrors carry current (VSTORE near 1.1 V at typ and
1.45 V at slow), xcf, and with the spill also xcs, hold the shunt gate
near half of VSTORE, and the gate reached 0.64 V at typ and 0.77 V at
slow. The figure of 8bca93b at slow agrees with design failure 6.4
(4.7 uA). The startup bench at slow
(`signoff sim signoff/fanrect.toml startup --corner slow --samples 0 -j 1`)
took 2937 cycles with 5508f2f and 3265 cycles with c3d4e38, against 2864
in the CI run of 8bca93b.

Fix: xbd, a copy of the boost mirror's input xmm, sinks from the shunt
gate as much as xcb feeds into xmm. The same startup run took 2802
cycles. Half of it (0.15 um) still left 12 uA near 1.4 V at slow. The
cost is at 0 dBm, where xcf no longer lifts the gate on the first edge,
see 2.6.

The model (`python3 -m fanrect.model --pin -10 --cstore 0 --corner slow`)
raises PGOOD after 1982 cycles at slow (1738 typ, 1489 fast), so 820 of
the 2802 cycles at slow are still not in the model. With the limiter's
draw now at its capacitive floor, the rest of the gap lies elsewhere
(detector, switch or chain) and was not traced. The model's clamp
figures now come from this branch's clamp bench (nominal runs).

### 2.6 Shunt alone at 0 dBm

The stress bench (`signoff sim signoff/fanrect.toml stress --corner typ --samples 0 -j 1`)
prints no vmax_v without the regulator, because VSTORE is still falling.

| Sense | VSTORE peak | Mean of the last 10 cycles | Drift over the last 300 cycles |
|-------|-------------|----------------------------|--------------------------------|
| 5508f2f | 2.245 V | 1.808 V | 25 mV |
| c3d4e38 | 2.196 V | 1.920 V | 51 mV |
| xsp on e, xnf 8.2 um, no xbd | 2.219 V | 1.934 V | 46 mV |
| 94a541c | 2.461 V | 1.895 V | 58 mV |

Cause: after the overshoot the trip stage sits at balance with the shunt
gate near 0.84 V, and VSTORE can fall only as fast as the sense's
nanoampere output makes up for the current that xcf and xcs draw from
the gate. The divider taps stayed within 9 mV of VSTORE / 4 over the
run. The higher peak of 94a541c comes from xbd (2.5). Both are meant to
be covered by the regulator, which takes the first edge through mid1 and
holds VSTORE below the shunt's onset through detune. If it cannot, xbd
is the part to remove, at the cost of the start-up figures in 2.5.

### 2.7 Bench mistakes found while running

- A batch deck with .meas lines runs its transient a second time, and
  the measured values are not vectors in the control block. stress and
  regulator_step take their measures inside the control block.
- ngspice pastes a B-source's brace expressions in as text, so
  `{ahigh - alow} * x` became `ahigh - alow * x`. The step source held
  the field at -20 dBm and then at zero. Each brace term is now in
  parentheses.
- Adding a device to the sense reorders the mismatch draws. After xbd
  the fast gap reached 49.8 mV in the same 30 seeds, and xnf was
  narrowed from 8.5 to 8.1 um.

## 3 Bench runs at typ

Each bench ran once at typ without the regulator. The CPU time is the
user time of the signoff command over its runs, which run one after
another.

| Bench | Command | Figures | CPU a run | Budget |
|-------|---------|---------|-----------|--------|
| stress, 2400 cycles | `stress --corner typ --samples 0 -j 1` | no vmax_v, see 2.6 | 157 s | 300 s |
| stress_held | `stress_held --corner typ --samples 0 -j 1` | 1.4125 / 1.4318 / 1.8576 V at 1.75 / 1.80 / 3.0 V | 27 s | 45 s |
| regulator_step | `regulator_step --corner typ --samples 0 -j 1` | 1.516 V (start 0), 1.669 V (start 1) | 155 s | 300 s |

The regulator_step run used xnf at 8.5 um (cef6346). Every stress figure
misses 1.32 V without the regulator, as expected. device_stress.spice
counts 18 terminal pairs, and a node that is missing voids the run.
