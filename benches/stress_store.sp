fanrect stress with external store: largest rectifier device voltage
*----------------------------------------------------------------------
* stress_store.sp  0 dBm charge of 200 pF outside, unloaded
*----------------------------------------------------------------------
* The stress bench with 200 pF of external storage on VSTORE, so the
* store climbs through the range where the device voltage peaks ten
* times more slowly. The run is 6000 RF cycles, long enough for the
* store to reach the limiter's clamp.

.include spice/fanrect.spice
.include benches/match.spice

* macro, source and external store
xdut   rf vstore vout pd pgood 0  fanrect
xmatch rf 0  fanrect_match_rising pin={pin} freq={freq} rise=60
cext   vstore 0  200p

* PD held low through its driver, VOUT open
vpd    pddrv 0     0
rpd    pddrv pd    10k

.save v(vstore)
.tran {1/(40*freq)} {6000/freq} 0 {1/(40*freq)} uic
.csparam stress_from = 0
.csparam tstop = {6000/freq}

.control
set num_threads=1
run
.endc

.include benches/device_stress.spice

.control
let vstore_end_v = v(vstore)[length(time) - 1]
echo "vstore_end_v = $&vstore_end_v"

* no figure from a run that stopped early or missed a node
let tend = time[length(time) - 1]
if tend > 0.999 * tstop and devok
  let vmax_v = devmax
  echo "vmax_v = $&vmax_v"
else
  echo "run stopped at $&tend s or a device node is missing, vmax_v not printed"
end
.endc

.end
