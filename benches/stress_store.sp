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

.save v(xdut.xrect.s1) v(xdut.xrect.s2) v(xdut.vstore_core) v(vstore)
+     v(xdut.mid1) v(xdut.xrect.m2) v(xdut.xrect.m3)
+     v(xdut.nw1) v(xdut.nw2) v(xdut.nw3) v(xdut.nw4) v(xdut.nw5) v(xdut.nw6)
.tran {1/(40*freq)} {6000/freq} 0 {1/(40*freq)} uic
.csparam tstop = {6000/freq}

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

let vstore_end_v = v(vstore)[length(time) - 1]
echo "vstore_end_v = $&vstore_end_v"

* no figure from a run that stopped early
let tend = time[length(time) - 1]
if tend > 0.999 * tstop
  echo "vmax_v = $&vmax_v"
else
  echo "run stopped at $&tend s, vmax_v not printed"
end
.endc

.end
