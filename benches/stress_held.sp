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

.save v(xdut.xrect.s1) v(xdut.xrect.s2) v(xdut.vstore_core) v(vstore)
+     v(xdut.mid1) v(xdut.xrect.m2) v(xdut.xrect.m3)
+     v(xdut.nw1) v(xdut.nw2) v(xdut.nw3) v(xdut.nw4) v(xdut.nw5) v(xdut.nw6)
.ic v(xdut.xrect.s1)={vdd/3} v(xdut.xrect.s2)={2*vdd/3}
+   v(xdut.mid1)={vdd/6} v(xdut.xrect.m2)={vdd/2} v(xdut.xrect.m3)={5*vdd/6}
.param vpreset = {vdd}
.include benches/limiter_start.spice

.tran {1/(40*freq)} {400/freq} 0 {1/(40*freq)}
.csparam tstop = {400/freq}

.control
set num_threads=1
run

* stage k: input, middle node, output, wells
let in1  = 0 * time
let in2  = v(xdut.xrect.s1)
let in3  = v(xdut.xrect.s2)
let out1 = v(xdut.xrect.s1)
let out2 = v(xdut.xrect.s2)
let out3 = v(xdut.vstore_core)

* diode 1 is input -> mid on well nw1, diode 2 is mid -> output on nw2
let mid1 = v(xdut.mid1)
let mid2 = v(xdut.xrect.m2)
let mid3 = v(xdut.xrect.m3)
let wa1  = v(xdut.nw1)
let wa2  = v(xdut.nw3)
let wa3  = v(xdut.nw5)
let wb1  = v(xdut.nw2)
let wb2  = v(xdut.nw4)
let wb3  = v(xdut.nw6)

let vmax_v = 0
foreach k 1 2 3
  let pairmax = vecmax(abs(in$k - mid$k))
  let pairmax = max(pairmax, vecmax(abs(in$k - wa$k)))
  let pairmax = max(pairmax, vecmax(abs(mid$k - wa$k)))
  let pairmax = max(pairmax, vecmax(abs(mid$k - out$k)))
  let pairmax = max(pairmax, vecmax(abs(mid$k - wb$k)))
  let pairmax = max(pairmax, vecmax(abs(out$k - wb$k)))
  echo "stage$k = $&pairmax"
  let vmax_v = max(vmax_v, pairmax)
end

let vstore_peak_v = vecmax(v(vstore))
echo "vstore_peak_v = $&vstore_peak_v"

* no figure from a run that stopped early
let tend = time[length(time) - 1]
if tend > 0.999 * tstop
  echo "vmax_v = $&vmax_v"
else
  echo "run stopped at $&tend s, vmax_v not printed"
end
.endc

.end
