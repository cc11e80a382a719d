fanrect limiter_ramp: limiter draw while VSTORE rises fast
*----------------------------------------------------------------------
* limiter_ramp.sp  limiter alone on a VSTORE ramp
*----------------------------------------------------------------------
* VSTORE rises from 0 to 1.45 V in {tramp}, the rate at which the model
* starts the -10 dBm cold start at the slow corner, and stays there. The
* limiter's current is read from a 0 V source in its supply, so the
* store's charging current is not counted. The figures are the mean
* over 1.12 to 1.25 V, where the wake-up record and the startup bench
* part, the peak over the whole ramp, and the current with VSTORE held
* at the end.

.param tramp = 2.2u
.param thold = 2u

* limiter, no RF
xlim   0 0 vlim 0  fanrect_limiter
vmeas  vstore vlim 0

* ramped store
vramp  vstore 0  pwl(0 0 {tramp} 1.45 {tramp + thold} 1.45)

.save v(vstore) i(vmeas) v(xlim.gate) v(xlim.detune)
.tran 1n {tramp + thold} 0 1n
.csparam tramp = {tramp}
.csparam tstop = {tramp + thold}

.control
set num_threads=1
run

* window from 1.12 to 1.25 V on the ramp
let t112 = 1.12 / 1.45 * tramp
let t125 = 1.25 / 1.45 * tramp
let tlate = tstop - 0.2u
let ilim = i(vmeas)
meas tran imean avg ilim from=$&t112 to=$&t125
meas tran ipeak max ilim from=0 to=$&tramp
meas tran iheld avg ilim from=$&tlate to=$&tstop
meas tran gatepeak max v(xlim.gate) from=0 to=$&tramp

let tend = time[length(time) - 1]
if tend > 0.999 * tstop
  let ramp_mean_ua = 1e6 * imean
  let ramp_peak_ua = 1e6 * ipeak
  let held_na = 1e9 * iheld
  let gate_peak_v = gatepeak
  echo "ramp_mean_ua = $&ramp_mean_ua"
  echo "ramp_peak_ua = $&ramp_peak_ua"
  echo "held_na = $&held_na"
  echo "gate_peak_v = $&gate_peak_v"
else
  echo "run stopped at $&tend s, no figures printed"
end
.endc

.end
