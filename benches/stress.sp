fanrect stress: largest rectifier device voltage from an empty store
*----------------------------------------------------------------------
* stress.sp  0 dBm cold start, unloaded, until VSTORE settles
*----------------------------------------------------------------------
* Every node starts at 0 V and the field rises over the first 60 RF
* cycles, so the run covers the climb of VSTORE and the limiter's turn-on
* as well as the settled state. Under a regulator the worst device
* voltage comes once the store charges at the regulated current, well
* after 800 cycles, so the figure is printed only if VSTORE has settled.

.include spice/fanrect.spice
.include benches/match.spice

.param ncycles = 2400

* macro and source
xdut   rf vstore vout pd pgood 0  fanrect
xmatch rf 0  fanrect_match_rising pin={pin} freq={freq} rise=60

* PD held low through its driver, VOUT open
vpd    pddrv 0     0
rpd    pddrv pd    10k

.save v(vstore)
.tran {1/(40*freq)} {ncycles/freq} 0 {1/(40*freq)} uic
.csparam tstop = {ncycles/freq}
.csparam stress_from = 0

.csparam tearly = {(ncycles - 300) / freq}
.csparam tmiddle = {(ncycles - 155) / freq}
.csparam period = {1 / freq}

.control
set num_threads=1
run
.endc

.include benches/device_stress.spice

.control

* settling, 10-cycle averages at the start, middle and end of the last 300 cycles
* The measures are taken here rather than as .meas lines, because in
* batch mode a deck with .meas lines runs its transient a second time.
let early_end = tearly + 10 * period
let middle_end = tmiddle + 10 * period
let late_start = tstop - 10 * period
meas tran vearly avg v(vstore) from=$&tearly to=$&early_end
meas tran vmiddle avg v(vstore) from=$&tmiddle to=$&middle_end
meas tran vlate avg v(vstore) from=$&late_start to=$&tstop

let vstore_peak_v = vecmax(v(vstore))
echo "vstore_peak_v = $&vstore_peak_v"

* no figure from a run that stopped early, missed a node or had not settled
let tend = time[length(time) - 1]
if tend > 0.999 * tstop and devok
  let vstore_end_v = vlate
  let vstore_drift_mv = 1e3 * (max(max(vearly, vmiddle), vlate) - min(min(vearly, vmiddle), vlate))
  echo "vstore_end_v = $&vstore_end_v"
  echo "vstore_drift_mv = $&vstore_drift_mv"
  if vstore_drift_mv < 20
    let vmax_v = devmax
    echo "vmax_v = $&vmax_v"
  else
    echo "VSTORE still moving, vmax_v not printed"
  end
else
  echo "run stopped at $&tend s or a device node is missing, vmax_v not printed"
end
.endc

.end
