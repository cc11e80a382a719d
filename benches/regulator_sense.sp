fanrect regulator sense bench: held value after a step in the dip's depth
*----------------------------------------------------------------------
* regulator_sense.sp  cycles for the held value to settle after a step
*----------------------------------------------------------------------
* The chain and regulator are those of regulator_trip, from
* regulator_chain.spice. The drive steps from -12 to -10 dBm over one RF
* cycle, which deepens the dip of stage 1's middle node by about 40 mV
* and keeps it below the threshold.
* The held value is the replica's source h, sampled at the end of every
* cycle, just before the next dip.

.include benches/match.spice

.param alow     = {sqrt(0.4 * pow(10, -12 / 10))}
.param ahigh    = {sqrt(0.4 * pow(10, -10 / 10))}
.param astep    = {ahigh - alow}
.param before   = 150
.param after    = 60

*----------------------------------------------------------------------
* drive
*----------------------------------------------------------------------
bsource  source  0  v = ({alow} + {astep} * min(1, max(0, time * {freq} - {before})))
+                       * sin({2 * pi * freq} * time)
xnet     source  rf  0  fanrect_network

.include benches/regulator_chain.spice

.csparam drive_freq = {freq}
.csparam step_cycle = {before}
.csparam run_cycles = {before + after}
.tran {1 / (50 * freq)} {(before + after) / freq} 0 {1 / (50 * freq)}

.control
set num_threads=1
let period = 1 / drive_freq

run
let depth = -v(mid1)
let before_from = (step_cycle - 10) * period
let before_to   = step_cycle * period
let final_from  = (run_cycles - 10) * period
let final_to    = run_cycles * period
meas tran depth_before max depth from=$&before_from to=$&before_to
meas tran depth_after max depth from=$&final_from to=$&final_to
let final_at = run_cycles * period - period / 50
meas tran held_final find v(xreg.h) at=$&final_at

* last cycle-end sample still more than 5 mV from the final value
let settled_at = step_cycle
let cycle = step_cycle + 1
while cycle <= run_cycles
  let sample_at = cycle * period - period / 50
  meas tran held find v(xreg.h) at=$&sample_at
  if abs(held - held_final) > 5m
    let settled_at = cycle
  end
  let cycle = cycle + 1
end

* A held value that hardly moves settles at once and says nothing of the
* depth, so the figure needs h to move by half the step or more.
let start_at = step_cycle * period - period / 50
meas tran held_start find v(xreg.h) at=$&start_at
let step_mv = 1000 * (depth_after - depth_before)
let held_move_mv = 1000 * abs(held_final - held_start)
let settle_cycles = settled_at - step_cycle
echo "step_mv = $&step_mv"
echo "held_move_mv = $&held_move_mv"
if held_move_mv >= 0.5 * step_mv
  echo "settle_cycles = $&settle_cycles"
else
  echo "held value moved by less than half the step, settle_cycles not printed"
end
.endc

.end
