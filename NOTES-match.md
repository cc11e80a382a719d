# Design notes: match, tolerance, selector fault and CI time

Every figure below is from `signoff sim signoff/fanrect.toml` on the extracted core or stage
(`--samples 0`, one thread a run) unless the note names another command. Scratch trees were
copies of the tracked files with `make gds` run in them.

## 1 The selector fault lowers diode 2's drop

With xa2's gate on its own anode, the selector no longer pulls diode 2's well up to the anode
while the diode conducts. The well lags below the anode, the pass device's source junction is
forward-biased, and the drop and the current both fall, where a rise from body effect was
expected.

| Stage bench, slow, `--at sweep=0` | Clean | Selector fault |
|-----------------------------------|-------|----------------|
| Diode 1 peak drop (mV)            | 614.0 | 607.4          |
| Diode 2 peak drop (mV)            | 536.7 | 519.2          |
| Diode 1 less diode 2 (mV)         | 77.3  | 88.2           |
| Forward current (uA)              | 12.41 | 11.44          |

At typ the faulted stage gives 463.0 mV on diode 2. The row stage_drop2 therefore holds diode 2's
drop against diode 1's, at most 82 mV.

## 2 Diode 2's drop alone follows the match

A limit on diode 2's drop alone would move with the next choice of the match. The clean stage at
slow was run with the match changed in a scratch tree.

| C_S (pF) | L_P (nH) | Diode 2 clean (mV) | Gap clean (mV) | Gap faulted (mV) |
|----------|----------|--------------------|----------------|------------------|
| 0.39     | 51       | 536.7              | 77.3           | 88.2             |
| 0.39     | 49       | 528.1              | 76.7           | 87.2             |
| 0.39     | 53       | 532.9              | 77.1           | 87.5             |
| 0.37     | 51       | 531.3              | 77.0           | 87.6             |
| 0.41     | 51       | 533.8              | 77.1           | 87.7             |

A 528 mV floor on diode 2's drop, half way between clean and faulted at the present match, would
have failed the clean stage with L_P at 49 nH. The gap moves by under 1 mV, so the row's 82 mV
limit keeps 4.7 mV of margin on the clean stage and 5.2 mV on the fault after a new match.

## 3 L_P 5 % off loses the load row

`make tolerance` (doc/records/tolerance.rst) ran load and sens at slow and 915 MHz with one
element off at a time. Load holds with C_S 5 % off (11.32 uA low, 10.95 uA high) and with either
element 2 % off (11.53 uA or more). With L_P 5 % off it gives 10.04 uA (low) and 10.20 uA (high)
against 10.8 uA. Sens holds everywhere (1.59 uA or more against 1.0 uA). The datasheet now asks for
L_P within 2 %.

## 4 The band edges are tighter still

`make match` (doc/records/match.rst, 8.1 minutes, 41 runs on 2 cores) kept C_S = 0.39 pF and
L_P = 51 nH, whose lowest load current over slow, typ and fast at 902, 915 and 928 MHz is
11.26 uA (slow, 928 MHz). One grid step off (1 nH on L_P or 0.01 pF on C_S) takes slow at 902 or
928 MHz to 10.27 to 10.56 uA, under 10.8 uA, although the rows are taken at 915 MHz only.
Between the grid points the worst case gains at most about 0.03 uA by linear interpolation, so no
finer step was run.

## 5 Shorter harvest runs move the figures

To shorten CI, the harvest bench was run with a time step of 1/40 of the RF period instead of
1/60 (scratch tree, slow, 1.30 V, switch closed). The run took 24 % less time, but the current
fell by 3.0 % at -10 dBm (11.50 against 11.85 uA) and 5.1 % at -12 dBm (5.04 against 5.30 uA),
so the step was kept.

A shorter harvest run was tried as well (200 RF cycles instead of 300, the window still the last
100, scratch tree, slow). It took about 25 % less time and moved load by 0.1 % (11.87 against
11.85 uA) but sens by 2.2 % (3.79 against 3.71 uA at 1.60 V, -12 dBm, switch open), because the
open-switch point is still settling. It was not taken either.

## 6 The regulator's off state moves the match by 0.02 pF

The search was run once on a scratch copy with 20 fF from RF to VSS in benches/match.spice as a
stand-in for the regulator's off state (`python3 -m fanrect.match -j 2`, 12.7 minutes, 61 runs
on 2 cores, one move on the coarse grid). The present match then gives 8.998 uA at slow and
928 MHz and 10.745 uA at slow and 915 MHz. The search chose C_S = 0.37 pF with L_P = 51 nH,
whose lowest load current is 11.045 uA (slow, 928 MHz) and whose slow figure at 915 MHz is
11.713 uA, 1.2 % under the 11.852 uA of the macro without the stand-in. The stand-in is no part
of the design. The real regulator must be searched again with `make match`, and a start nearer
the expected optimum (`MATCH_START="--cs 0.37"`) keeps a larger shift within 15 minutes.
