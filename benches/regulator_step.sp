fanrect regulator_step: largest chain device voltage as the field returns
*----------------------------------------------------------------------
* regulator_step.sp  0 dBm dropped to -20 dBm for 2 us and restored
*----------------------------------------------------------------------
* With start = 0 the run begins from a settled 0 dBm state. VSTORE and
* the chain's inner nodes are preset near where the regulated run
* settles, the field drops after {settle} RF cycles and returns with a
* 10 ns edge, and the figure counts only from the restore on. With
* start = 1 every node starts empty, the field comes up with the same
* edge and never drops, and the figure counts the whole run. VOUT is
* open in both.

.include spice/fanrect.spice
.include benches/match.spice

.param start   = 0
.param vpreset = 1.68
.param settle  = 300
.param after   = 400
.param edge    = 10n
.param tlow    = 2u
.param tdrop   = {settle / freq}
.param trestore = {tdrop + edge + tlow}
.param tend    = {trestore + edge + after / freq}
.param vset    = {(1 - start) * vpreset}

* macro and source
xdut   rf vstore vout pd pgood 0  fanrect
xmatch rf 0  fanrect_match_step pin={pin} plow=-20 freq={freq}
+            tdrop={start > 0.5 ? 1 : tdrop} tlow={tlow} edge={edge}

* PD held low through its driver, VOUT open
vpd    pddrv 0     0
rpd    pddrv pd    10k

* preset, held through the operating point
* The middle nodes are preset to their stage's mean level and each well
* to its diode's higher terminal.
.ic v(vstore)={vset} v(xdut.vstore_core)={vset}
+   v(xdut.xrect.s1)={vset/3} v(xdut.xrect.s2)={2*vset/3}
+   v(xdut.mid1)={vset/6} v(xdut.xrect.m2)={vset/2} v(xdut.xrect.m3)={5*vset/6}
+   v(xdut.nw1)={vset/6} v(xdut.nw2)={vset/3} v(xdut.nw3)={vset/2}
+   v(xdut.nw4)={2*vset/3} v(xdut.nw5)={5*vset/6} v(xdut.nw6)={vset}
.nodeset v(xdut.xlimit.xsense.n1)={vset/4} v(xdut.xlimit.xsense.n2)={vset/2}
+        v(xdut.xlimit.xsense.n3)={3*vset/4}

.save v(vstore)
.tran {1/(40*freq)} {tend} 0 {1/(40*freq)}
.csparam tstop = {tend}
.csparam start = {start}
.csparam stress_from = {start > 0.5 ? 0 : trestore}

.csparam tdrop = {tdrop}
.csparam period = {1 / freq}

.control
set num_threads=1
run
.endc

.include benches/device_stress.spice

.control

* watched depth over 20 cycles before the drop and at the end
* Measured here, not with .meas lines, which in batch mode run the
* transient a second time.
let before_start = tdrop - 20 * period
let end_start = tstop - 20 * period
if start < 0.5
  meas tran depth_before min v(xdut.mid1) from=$&before_start to=$&tdrop
end
meas tran depth_end min v(xdut.mid1) from=$&end_start to=$&tstop

let vstore_end_v = v(vstore)[length(time) - 1]
echo "vstore_end_v = $&vstore_end_v"

* no figure from a run that stopped early or missed a node
let tfinal = time[length(time) - 1]
if tfinal > 0.999 * tstop and devok
  if start < 0.5
    let depth_before_v = -depth_before
    echo "depth_before_v = $&depth_before_v"
  end
  let depth_end_v = -depth_end
  echo "depth_end_v = $&depth_end_v"
  let vmax_v = devmax
  echo "vmax_v = $&vmax_v"
else
  echo "run stopped at $&tfinal s or a device node is missing, vmax_v not printed"
end
.endc

.end
