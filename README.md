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
its drain-well junction never conducts. The status of every row is in section 3, and every figure
there is from the schematic. No part of the macro has been drawn yet.

## 1 Pins

The macro's pins are listed below. Logic levels of PD and PGOOD are referred to VSTORE.

| Pin    | Direction | Description |
|--------|-----------|-------------|
| RF     | input     | Rectifier input behind the external L-match, whose shunt inductor is its DC path to VSS. |
| VSTORE | inout     | Storage node, 0.8 to 3.0 V, with 20 pF on chip. An external storage capacitor may be added. |
| VOUT   | output    | Switched load output. |
| PD     | input     | Power-down, active high. A bleed of 15 to 20 nA (1.5 V, 85 C, detector-level schematic transients) returns a released pin low, so an unpowered controller leaves the macro running. |
| PGOOD  | output    | High from the rising threshold down to the falling threshold, held low while the divider carries no current, and forced low by PD. |
| VSS    | ground    | Substrate and return. |

The limiter clamps VSTORE at 1.68 V (slow), 1.78 V (typ) and 1.86 V (fast) at 0.5 mA (clamp bench, CI run of section 3, schematic). Above the clamp its current grows about
linearly, set by 520 ohm in the shunt's source, to 2.1 to 2.5 mA at 3.0 V without RF. An
external store charged above the clamp is therefore drained to the clamp level.

## 2 Blocks

Every block is one hand-written ngspice subcircuit in `spice/`, and the top level `fanrect`
(`spice/fanrect.spice`) joins them with estimated wire loads.

| Block | File | Content |
|-------|------|---------|
| fanrect_stage | spice/fanrect_stage.spice | Two body-switched diodes (pass PMOS 32/0.3 um, 8 fingers), 1.54 pF pump and 1.01 pF hold cap_cmim, a well-to-substrate junction for each well. |
| fanrect_rectifier | spice/fanrect_rectifier.spice | Three stages in series, the first from VSS. |
| fanrect_store | spice/fanrect_store.spice | 20.2 pF of cap_cmim in eight units. |
| fanrect_limiter | spice/fanrect_limiter.spice | Trip at VSTORE / 4 equal to the gate-voltage difference of an hv and an lv NMOS, driving a 24/0.5 um hv shunt with 520 ohm source degeneration. |
| fanrect_pgood | spice/fanrect_pgood.spice | PD header, 5 Mohm rhigh and rppd divider with speed-up caps and a diode-connected hv NMOS foot, current comparator with hysteresis, NOR output, PD keeper and bleed. |
| fanrect_switch | spice/fanrect_switch.spice | hv PD inverter and NAND driving a 40/0.45 um hv PMOS pass switch. |

The L-match (C_S = 0.40 pF, L_P = 55.3 nH with 10.60 ohm for Q = 30) and the source live in
`benches/match.spice`, because they are board-level. They were chosen once at the typical
corner, -10 dBm and 1.30 V.

## 3 Results

The table gives each row of the specification and of the project's own configuration, with its
limit and the worst figure over the corners. The figures come from `signoff run
signoff/fanrect.toml` in the CI run of commit e932a87 on a clean clone, and every figure is from
the schematic. Rows that the
specification takes after extraction (load, sens) are held to the schematic until the core is
drawn.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| load | at least 10.8 uA | 12.79 uA | slow | met |
| sens | at least 1.0 uA | 4.29 uA | slow | met |
| pgood_rise | 1.15 to 1.60 V | 1.313 to 1.469 V | 90 runs, 30 samples a corner | met |
| pgood_fall | 0.80 to 1.20 V | 0.919 to 1.111 V | 90 runs, 30 samples a corner | met |
| pgood_hyst | at least 150 mV | 327 mV | slow, sample 23 | met |
| wake | at most 500 cycles | 223 cycles | typ | met |
| stress | at most 1.32 V | 1.541 V | typ (slow 1.480, fast 1.536) | open |
| pd_leak | at most 200 nA | 34.7 nA | fast, 85 C | met |
| iq | at most 1000 nA | 361 nA | typ | met |
| main_typ | at least 1.30 V | 1.552 V | typ | met |
| main | at least 1.30 V | 1.450 V | slow | met |
| startup | at most 4000 cycles | 2669 cycles | slow | met |
| limiter_pm | at least 45 deg | 53.2 deg | fast, 10 uA | met |
| model_agreement | at most 10 % | none | no model yet | open |
| pce (stretch) | at least 30 % | 19.1 % | typ | missed |
| mc_sens (stretch) | at least 0.95 | 0 of 100 | slow, -20 C | missed |
| pgood_edges | 0 edges | 0 | 90 runs | met |
| startup_edges | 0 edges | 0 | every corner | met |
| pd_release | at most 5 us | 1.40 us | slow | met |
| clamp_leak | at most 50 nA | 31.2 nA | fast | met |
| clamp_level | 1.60 to 1.95 V | 1.679 to 1.863 V | slow to fast | met |
| overvolt | at most 3.0 mA | 2.48 mA | fast | met |

The typical corner gives 14.68 uA at the load point (19.1 % from the available power), 5.93 uA
at the sensitivity point, and 1.552 V on VOUT into 120 kohm. The stress row is open because the
pass devices drop 0.85 to 0.93 V at the 0 dBm peak current, so a diode sees more than 1.32 V even
with VSTORE held at the lowest clamp that the sensitivity row allows.

Open rows and parts not yet built are listed, with their best figure and reason, in
`signoff/pending`, which every run prints.

## 4 Sign-off

The project needs the `signoff` command on PATH, with ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` simulates every bench at the typical, slow and fast corners (with
fixed-seed mismatch where a row asks for it) and holds each figure to its row. Only a run whose
last line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the
last line is SIGNOFF OPEN.

## 5 Set-up

Two commands cover normal use:

```
make test                     # unit tests, then signoff run on each configuration in signoff/
make pce PIN=-10 CORNER=typ   # the harvest bench at one point, through signoff sim
```

`make pce` also takes `TEMP=-20`, `VDD=1.6` and `CLOSED=0`. The Python package `fanrect`
(numpy, scipy, scikit-rf, pytest) holds the benches' waveform measurements, and `.ci/run`
installs it before it calls `make test`.
