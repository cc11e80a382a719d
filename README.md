# fanrect

fanrect is a hard-macro RF energy harvester on IHP SG13G2 for a power-management chip that
runs sensor tags from a 915 MHz reader field. A 50 ohm source drives the RF pin through an
external L-match. A three-stage Dickson rectifier of six body-switched sg13_lv PMOS diodes
charges a 20 pF on-chip storage node (VSTORE). A shunt limiter keeps VSTORE, and with it the
thin-oxide rectifier, in range at high input power. A power-good detector asserts PGOOD once
VSTORE is high enough, and an sg13_hv PMOS load switch then connects VSTORE to VOUT. PD opens
the switch and disconnects the detector's divider.

```
            board                    |                     fanrect
                                     |
 50 ohm   Vs   C_S                   |   +-------------------+  VSTORE
 source --/\/--||---+------- RF -----+-->| fanrect_rectifier |----+----------+-----------+
                    |                |   | 3 x fanrect_stage |    |          |           |
                   L_P  Q = 30       |   +-------------------+  fanrect_  fanrect_   fanrect_switch --> VOUT
                    |                |                          store     limiter     ^       ^
                   VSS               |                          20 pF                 |       |
                                     |   fanrect_pgood (VSTORE, PD) --- PGOOD --------+       |
                                     |   PD ---------------------------------------------------+
```

Each diode is a diode-connected pass PMOS whose own n-well is switched to the higher of its two
terminals by two cross-connected selector PMOS, so the pass device works without body effect and
its drain-well junction never conducts. The rectifier core is drawn from the kit's device cells by
`layout/rectifier.py` and simulated after extraction. The status of every row is in section 3.

## 1 Pins

The macro's pins are listed below. Logic levels of PD and PGOOD are referred to VSTORE.

| Pin    | Direction | Description |
|--------|-----------|-------------|
| RF     | input     | Rectifier input behind the external L-match, whose shunt inductor is its DC path to VSS. |
| VSTORE | inout     | Storage node, 0.8 to 3.0 V, with 20 pF on chip. An external storage capacitor may be added. |
| VOUT   | output    | Switched load output. |
| PD     | input     | Power-down, active high. A bleed of 15 to 20 nA (1.5 V, 85 C, detector-level schematic transients) returns a released pin low, so an unpowered controller leaves the macro running. The release time grows with the load on the pin, and with 0.2 pF there it exceeds 5 us at slow (failing). |
| PGOOD  | output    | High from the rising threshold down to the falling threshold, held low while the divider carries no current, and forced low by PD. |
| VSS    | ground    | Substrate and return. |

The limiter clamps VSTORE at 1.77 to 1.90 V at 0.5 mA over the corners and 30 mismatch samples a corner, and draws 32.5 nA or less at 1.60 V (clamp bench, CI run of section 3, limiter schematic). Its loop keeps at least 49.9 deg of phase margin from 10 to 500 uA with the on-chip store alone or with an external store of 1 nF to 10 uF (rows limiter_pm and limiter_pm_store). Above the clamp its current grows about
linearly, set by 520 ohm in the shunt's source, to 2.1 to 2.5 mA at 3.0 V without RF. An
external store charged above the clamp is therefore drained to the clamp level.

## 2 Blocks

Every block is one hand-written ngspice subcircuit in `spice/`, and the top level `fanrect`
(`spice/fanrect.spice`) joins them with estimated wire loads outside the drawn core.

| Block | File | Content |
|-------|------|---------|
| fanrect_stage | spice/fanrect_stage.spice | Two body-switched diodes (pass PMOS 32/0.3 um, 8 fingers), 1.54 pF pump and 1.01 pF hold cap_cmim. Drawn. |
| fanrect_rectifier | spice/fanrect_rectifier.spice | Three stages in series, the first from VSS, with stage 1's middle node (mid1) and the six wells as ports. Drawn, 99.6 x 76.6 um. |
| fanrect_stage_wells, fanrect_wells | spice/fanrect_stage_wells.spice, spice/fanrect_wells.spice | The well-to-substrate junctions of the drawn wells (11.95 x 4.62 um each), beside a stage or the core. |
| fanrect_store | spice/fanrect_store.spice | 20.2 pF of cap_cmim in eight units. |
| fanrect_limiter | spice/fanrect_limiter.spice | fanrect_shunt_sense (trip at VSTORE / 4 equal to the gate-voltage difference of a 4.3/2 um hv and a 2/2 um lv NMOS, 2 um long mirrors, a droop follower that lifts the divider by a ninth of the gate, a 337 fF lead on the hv mirror and 150 fF of feed-forward to the gate) driving fanrect_shunt (24/0.5 um hv shunt with 520 ohm source degeneration). The sense also gives detune, an early trip 34 to 44 mV below the shunt's for the RF regulator's VSTORE input. |
| fanrect_regulator | spice/fanrect_regulator.spice | RF regulator on stage 1's forward drop: a 0.6/0.3 um replica of the pass device into mid1, a beta-multiplier threshold, and 0.49 pF of cap_cmim from RF to a pair of hv switches. Not placed in fanrect_limiter, because it misses regulator_sense, its trip does not hold over mismatch, and placed it breaks clamp_leak in mismatch and costs 4 to 6 % of load (section 3). |
| fanrect_pgood | spice/fanrect_pgood.spice | PD header, 5 Mohm rhigh and rppd divider with speed-up caps and a diode-connected hv NMOS foot, current comparator with hysteresis and a falling-edge boost, NOR output, PD keeper and bleed. |
| fanrect_switch | spice/fanrect_switch.spice | hv PD inverter and NAND driving a 40/0.45 um hv PMOS pass switch. |

The L-match (C_S = 0.39 pF, L_P = 51 nH with 9.77 ohm for Q = 30) and the source live in
`benches/match.spice`, because they are board-level. They were chosen once on the extracted core
at the typical corner, -10 dBm and 1.30 V.

The layout script writes `build/gds/`, and `doc/rectifier_layout.png` shows the core. The
project's own rule script `layout/rules.py` measures LU.b and the wide-metal spacing rules on it.
The RF regulator that the stress row needs is designed but not placed in the macro (section 3).

## 3 Results

The table gives each row with its limit and the worst figure over the corners. Every figure but
stress, regulator_step and the two regulator block rows comes from the clean-clone CI run of commit
3a4cec5 (`signoff run` on both configurations, the typical, slow and fast corners, with 30
fixed-seed mismatch samples a corner where a row asks for them). In that run no stress run and
neither regulator_step run from rest at typ and slow finished within its bench's time (6 and 8
minutes), so those rows have no figure there. Their figures come from the same decks at that commit,
run by ngspice without a time limit (8.3 to 9.4 minutes a stress run, alone), and regulator_step's
other four figures from the CI run. The load, sens, pce, model_agreement and core_load figures and
every whole-macro bench use the extracted core. The PGOOD rows, the clamp rows, overvolt and the
limiter loop simulate the detector and the limiter from their schematics. The regulator rows run the
regulator block from its schematic on reduced decks with the extracted stage, because it is not
placed in the macro. Their figures come from `signoff sim signoff/fanrect.toml regulator_trip
regulator_sense --corner typ,slow,fast --samples 0` on the revised block of commit b00ab5a.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| load | at least 10.8 uA | 11.86 uA | slow, extracted | met |
| sens | at least 1.0 uA | 3.72 uA | slow, extracted | met |
| pgood_rise | 1.15 to 1.60 V | 1.315 to 1.470 V | 90 runs, schematic | met |
| pgood_rise_nominal | 1.15 to 1.60 V | 1.362 to 1.401 V | 3 runs, schematic | met |
| pgood_fall | 0.80 to 1.20 V | 0.852 to 1.065 V | 90 runs, schematic | met |
| pgood_fall_hot | 0.80 to 1.20 V | 1.019 to 1.137 V | ss at 85 C, 0.1 V/ms, 30 runs, schematic | met |
| pgood_hyst | at least 150 mV | 368 mV | 90 runs, schematic | met |
| wake (PD released on a settled 1.65 V store, -10 dBm) | at most 500 cycles | 242 cycles | fast, extracted | met |
| stress | at most 1.32 V | 1.706 V | slow, extracted | open |
| pd_leak | at most 200 nA | 34.7 nA | fast, 85 C | met |
| iq | at most 1000 nA | 353 nA | typ | met |
| main_typ | at least 1.30 V | 1.466 V | typ, extracted | met |
| main | at least 1.30 V | 1.345 V | slow, extracted | met |
| startup | at most 4000 cycles | 2868 cycles | slow, extracted | met |
| limiter_pm | at least 45 deg | 85.4 deg | fast, 10 uA, on-chip store alone | met |
| limiter_pm_store | at least 45 deg | 49.9 deg | typ, 1 nF outside, 10 uA | met |
| limiter_ring | at most 0.1 | 0.00093 | slow, 1 uF outside | met |
| model_agreement | at most 10 % | 3.50 % | fast, model against extracted | met |
| pce (stretch) | at least 30 % | 17.8 % | typ, extracted | missed |
| mc_sens (stretch) | at least 0.95 | 0 of 100 | slow, -20 C, extracted | missed |
| pgood_edges | 0 edges | 0 | 90 runs | met |
| startup_edges | 0 edges | 0 | every corner | met |
| pd_release (driver released, no load on PD) | at most 5 us | 1.28 us | slow | met |
| collapse (detector settled at 1.5 V) | 0.80 to 1.20 V | 0.887 V | fast, extracted | met |
| collapse_open, collapse_edges | switch open, 0 edges | open, 0 | every corner | met |
| clamp_leak | at most 50 nA | 32.5 nA | fast, 90 runs, schematic | met |
| clamp_level | 1.60 to 1.95 V | 1.769 to 1.902 V | 90 runs, schematic | met |
| overvolt | at most 3.0 mA | 2.48 mA | fast | met |
| stage_drop2 | at most 82 mV | 77.3 mV | slow, extracted stage | met |
| stress_held | at most 1.32 V | 1.901 V (1.353 V at best) | slow, 3.0 V held, extracted | open |
| regulator_step | at most 1.32 V | 1.706 V | slow, from rest, extracted | open |
| regulator_trip | 20 to 45 mV | 22.2 to 43.1 mV | 1.30 and 1.75 V, regulator block | met |
| regulator_sense | at most 2 cycles | no figure, the held value moves 2.4 to 16.6 mV for a 45 mV step | regulator block | open |
| core_load (rectifier.toml) | at least 10.8 uA | 12.04 uA | slow, extracted | met |

The typical corner gives 13.68 uA at the load point (17.8 % from the available power) and 5.24 uA
at the sensitivity point. At the band edges the slow load current is 11.35 uA (902 MHz) and 11.26
uA (928 MHz) (doc/records/match.rst). At slow, load and sens hold with either match element 2 %
off, and with C_S 5 % off (10.95 uA when high), while L_P 5 % off loses the load row (10.04 uA
low, 10.20 uA high) (doc/records/tolerance.rst). On a 0.1 V/ms sweep, in 30 mismatch
samples at tt, ss and ff at -20 and 85 C, PGOOD rises at 1.183 to 1.539 V and falls at 0.865
to 1.137 V (doc/crossings.rst, section 2). After a start from an empty store the falling-edge boost
does not act, so when 120 kohm drains the on-chip store PGOOD falls below 0.80 V at slow (failing).
From a store charged within nanoseconds with the other nodes at rest, the shunt conducts while the
limiter's sense settles, and at ss and 85 C the switch closes after more than 500 cycles (failing).
The cases marked failing in this README were not run here: their figures come from the reports that
added them, and no bench of the project repeats those conditions yet. The shunt sense meets both
clamp rows in every mismatch sample, and its detune output trips 33.9 to 44.0 mV below the
shunt's onset in every sample. Its loop keeps 49.9 deg at worst with 1 nF to 10 uF outside
(limiter_pm_store), 49.8 deg at the corner crossings and 48.4 deg at worst in 30 mismatch
samples a corner at 10 and 100 uA
(doc/crossings.rst, section 4). The price is a droop of about 0.11 V from 1 uA to 0.5 mA, which
continues above it (doc/design_failures.rst, 3.23 to 3.25). The stress row stays open. The pass
devices drop 0.72 to 0.85 V at the 0 dBm peak current, so a diode sees more than 1.32 V before
any storage-node clamp that the sensitivity row allows, and with the shunt alone VSTORE settles
at 1.93 to 2.16 V at 0 dBm. Three recorded attempts at the RF regulator on stage 1's forward
drop in the macro missed its own rows, and it is not placed (9.9 and 9.10 there). The block,
revised after it was placed on a branch, meets regulator_trip without mismatch, but in 30 mismatch
samples at 1.30 V 8 to 11 a corner do not trip, and its held value is slow (9.11 to 9.13 there).
Note 9.12 shows why this average comparison cannot hold its window in mismatch. Placed, it met
stress_held at every corner and level (1.313 V at worst), but it broke clamp_leak in mismatch,
cost 4 to 6 % of load after a new match and missed regulator_step and stress, so it stays out of
the macro. The three planted faults are caught: the selector slip by stage_drop2 (88.2 mV against
at most 82 mV at slow), the PGOOD tap by pgood_rise_nominal (0.998 to 1.058 V against 1.15 to 1.60
V), both in the faults group of the same CI run, and the missing well contact by LVS of the core.

Open rows and parts not yet built are listed, with their best figure and reason, in
`signoff/pending`, which every run prints. The datasheet, `doc/datasheet.rst`, gives the
macro's pins, conditions, results, curves and match.

## 4 Sign-off

The project needs the `signoff` command on PATH, with ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` simulates every bench at the typical, slow and fast corners (with
fixed-seed mismatch where a row asks for it) and holds each figure to its row. signoff/rectifier.toml
also takes the drawn core through DRC, LVS and extraction. Only a run whose
last line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the
last line is SIGNOFF OPEN.

The clean-clone `.ci/run` of commit 3a4cec5 took 47.5 minutes (2849 s) on 8 cores. Its fanrect
spec group took 45.1 minutes (2708 s) and its faults group 60 s, and the unit tests, the layout
build and the rectifier configuration took the rest (rectifier DRC 13 s, spec 32 s, faults 6 s).

## 5 Set-up

Two commands cover normal use:

```
make test                     # unit tests, layout build and rule script, signoff run on each
                              # configuration in signoff/, then the well-junction check
make pce PIN=-10 CORNER=typ   # the harvest bench at one point, through signoff sim
```

`make pce` also takes `TEMP=-20`, `VDD=1.6` and `CLOSED=0`. The Python package `fanrect`
(numpy, scipy, scikit-rf, pytest) holds the benches' waveform measurements, and `.ci/run`
installs it before it calls `make test`.

## 6 Model

`fanrect.model` (numpy, scipy, scikit-rf) predicts the storage-node current, the wake-up and the
PCE of the macro from single-stage simulations of the drawn stage. It labels every figure that it
prints as the model's.

The rectifier follows the N-stage law of New Analysis and Design of a RF Rectifier for RFID and
Implantable Devices (section 2), in which the output falls logarithmically with the load current.
The diode's V_T is taken as n V_T, the amplitude at the diodes as k V0 - d, and every stage loses
r I_L:

```
I_L + I_s = I_s A(x) exp(-(U_L + N r I_L) / (2 N n V_T))
A(x) = 2 (2.8)^(x + 1) / (5.652 (x + 1)),   x = (k V0 - d) / (n V_T),   N = 3
```

A lone stage with held ports misses two losses of the chain, and the model adds both from that
stage's own port currents. Each inner stage output ripples in phase with RF on its hold capacitor,
which sets d, and the chain's third-harmonic current flattens the RF peaks behind the match. The
L-match is a scikit-rf network whose values are read from `benches/match.spice` (0.39 pF, 51 nH
and 9.773 ohm, Q = 30 at 915 MHz). The macro's own current is its idle current at 1.5 V scaled
with VSTORE, plus the limiter's curve through the clamp bench's three figures. The PGOOD
thresholds are the pgood bench's without mismatch.

### 6.1 Fits and agreement

The model bench (command bench `model`) runs `benches/stage_fit.sp` on the extracted stage with
its well junctions at the bench's corner. It drives the RF pin from a bare source at 0.35 to 1.3 V
with the output held at 0.05 to 0.65 V (45 points), and adds two runs without RF for the port
capacitances. It then fits the law, predicts the current at 1.30 V and -10 dBm, and runs
`benches/core.sp` on the extracted core with its wells at the same point. The core alone is the
reference, because the model describes the rectifier behind its match. The macro's own current
(0.3 uA at typ) is added only to the model's records. The table gives the fitted parameters and
the row model_agreement (at most 10 %) from `signoff sim signoff/fanrect.toml model --corner
typ,slow,fast --samples 0 -j 2` at commit d42061f. The currents are model figures beside the
extracted core's.

| Corner | I_s (nA) | n | k | r (kohm) | Fit rms (%) | V0 (V) | Model (uA) | Core (uA) | Error (%) |
|--------|----------|---|---|----------|-------------|--------|------------|-----------|-----------|
| typ    | 12.66    | 1.854 | 0.867 | 2.004 | 8.7 | 0.807 | 13.88 | 14.11 | 1.67 |
| slow   | 1.782    | 2.009 | 0.865 | 1.975 | 8.6 | 0.859 | 12.03 | 12.04 | 0.07 |
| fast   | 135.5    | 1.791 | 0.871 | 1.914 | 7.8 | 0.740 | 16.24 | 16.83 | 3.50 |

The law fits the 45 stage points with an rms log error of 7.8 to 8.7 %, taken relative above 1 uA
and absolute below. The threshold spread of a stage is 0.43 to 0.44 mV (one sigma) at every
corner, from 30 mismatch samples at each corner in which only I_s is fitted and the corner's
other parameters are held. The chain averages the spread of its three stages.

### 6.2 Use

The commands below run the model, rebuild its fit file and refit one stage.

```
python3 -m fanrect.model --pin -12 --cstore 1e-6 [--corner slow]
signoff sim signoff/fanrect.toml model --corner typ,slow,fast --samples 30 -j 2 --out build/model
python3 -m fanrect.model fit build/model          # writes fanrect/model_fit.json
python3 -m fanrect.model stage RUN --out FOLDER   # RUN is a model bench run folder
```

The first prints the wake-up record (VSTORE, PGOOD and VOUT from rest, 120 kohm on VOUT once PGOOD
rises, the chain's 23.3 pF always counted beside the external store) and the PCE sweep from -20
to 0 dBm at 1.30 V. The functions `wake_record`, `pce_sweep` and `store_current_curve` give the
same records to the datasheet plots. The model refuses a power outside -20 to 0 dBm and any point
whose RF amplitude or stage level lies outside the fit. Below 0.15 V on the store the wake-up
record takes the current at 0.15 V, which is the smaller one. The `stage` command fits the stage of
any model bench run folder (its header.spice and cells.spice) and prints I_s, n, k and the stage
loss r, so the fit of a changed stage can be set beside the committed one.

The model's figures agree with the transistor benches at the load and sensitivity points. It gives
13.57, 11.82 and 15.73 uA into the store at -10 dBm and 1.30 V (typ, slow, fast) against 13.68,
11.86 and 16.04 uA from harvest in the CI run of section 3, 5.01 and 3.57 uA at -12 dBm and 1.60 V
(typ, slow) against 5.24 and 3.72 uA, and 17.6 % PCE at typ against 17.8 %. From rest at -10 dBm it
holds VOUT at 1.485, 1.367 and 1.618 V (main bench 1.466 V at typ and 1.345 V at slow). The wake-up
is the weakest part. The model raises PGOOD after 1736, 1982 and 1487 cycles (typ, slow, fast), and
the startup bench took 2868 cycles at slow in the CI run of section 3. The core bench at slow gave
16.55 and 14.60 uA at 0.6 and 0.9 V, against the model's 16.19 and 14.39 uA. The gap lies in the
rest of the macro, which the model carries only as its idle current, so the model's start-up time
reads about 30 % short at slow. The limiter's draw on a VSTORE ramp at the start's rate, once 4.7 uA
near 1.2 V at slow, is now 1.3 uA there (doc/design_failures.rst, 3.21 and 3.25), and the rest of
the gap was not traced (6.5 there).

## 7 Records

Six make targets run a fixed set of simulations and write a generated record under
`doc/records/`, one file for each target. A record holds the exact commands, the commit of
the tree that was run (marked when the tree had uncommitted changes), the date, and the full
output and exit status of every command, failures included. A failing command does not stop
the target, but one that cannot be started fails it. The records are not part of CI.

The targets are listed below.

| Target | Record | Runs |
|--------|--------|------|
| `make wake` | doc/records/wake.rst | the wake bench at typ, slow and fast, then the model's wake-up figures at `PIN` for the 20 pF store alone and with 1 uF outside |
| `make pd` | doc/records/pd.rst | the idle bench with PD asserted at 1.5 V, at typ, slow and fast and at -20 C and 85 C |
| `make mc` | doc/records/mc.rst | the mc_sens point (slow, -20 C, -14 dBm, 1.60 V, switch open) with 100 mismatch samples, then the stage bench with `STAGE_SAMPLES` mismatch samples (30 by default) at typ, slow and fast |
| `make stress-store` | doc/records/stress_store.rst | the stress bench at 0 dBm with 200 pF of external storage on VSTORE, 6000 cycles, at typ, slow and fast |
| `make tolerance` | doc/records/tolerance.rst | the load and sens points at slow with one match element at a time 2 % and 5 % low and high, each network in a copy of the tracked files |
| `make match` | doc/records/match.rst | the search for the match whose lowest load current over typ, slow and fast at 902, 915 and 928 MHz is highest, in copies of the tracked files |

`JOBS` (default 2) sets how many simulations run at once. The wake and pd records were made
on the present detector and limiter. The mc, stress-store, match and tolerance records were made
with the long-pair shunt sense (commits f6fc84a and f1f50a6), before the limiter's droop and lead
(commits a71ef8a and c41e959) and the detector's reference split (commit 6652caf), and were not
made again. The mc record used `JOBS=7` and 30 stage samples, and the stress-store record gives
1.535 to 1.576 V over the corners on the extracted core, with VSTORE ending at 1.73 to 1.87 V.

`make plots` runs the harvest and stress sweeps on the extracted core at three corners and draws
the datasheet's curves (`doc/pce.png`, `doc/store_current.png`, `doc/wake.png` and
`doc/device_voltage.png`) with `fanrect.plots`, which draws the model's lines beside the points.
