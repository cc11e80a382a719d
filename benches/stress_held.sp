fanrect stress_held: largest rectifier device voltage with VSTORE held
*----------------------------------------------------------------------
* stress_held.sp  0 dBm on a store held at {vdd}, 400 RF cycles
*----------------------------------------------------------------------
* An external store charged elsewhere holds VSTORE, so the storage-node
* shunt cannot lower it and only the RF regulator bounds the device
* voltage. The run starts from the operating point at the held voltage,
* and the field rises over the first 60 RF cycles.

.include spice/fanrect.spice
.include benches/match.spice

* macro and source
xdut   rf vstore vout pd pgood 0  fanrect
xmatch rf 0  fanrect_match_rising pin={pin} freq={freq} rise=60

* held store, PD held low through its driver, VOUT open
vhold  vstore 0    {vdd}
vpd    pddrv 0     0
rpd    pddrv pd    10k

.save v(vstore)
.ic v(xdut.xrect.s1)={vdd/3} v(xdut.xrect.s2)={2*vdd/3}
+   v(xdut.mid1)={vdd/6} v(xdut.xrect.m2)={vdd/2} v(xdut.xrect.m3)={5*vdd/6}
.param vpreset = {vdd}
.include benches/limiter_start.spice

.tran {1/(40*freq)} {400/freq} 0 {1/(40*freq)}
.csparam stress_from = 0
.csparam tstop = {400/freq}

.control
set num_threads=1
run
.endc

.include benches/device_stress.spice

.control
let vstore_peak_v = vecmax(v(vstore))
echo "vstore_peak_v = $&vstore_peak_v"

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
