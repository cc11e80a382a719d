fanrect core bench: drawn rectifier and its well junctions into a held store
*----------------------------------------------------------------------
* core.sp  storage-node current of the rectifier alone
*----------------------------------------------------------------------
* The chain starts at its settled levels, as in the harvest bench, so the
* 300-cycle window does not fall inside the charge of the hold caps.

.include benches/match.spice
.include spice/fanrect_stage_wells.spice
.include spice/fanrect_wells.spice

*----------------------------------------------------------------------
* core, wells, drive and held store
*----------------------------------------------------------------------
xcore    rf     vstore mid1  nw1 nw2 nw3 nw4 nw5 nw6 0  fanrect_rectifier
xwells   nw1    nw2    nw3   nw4 nw5 nw6 0             fanrect_wells
xmatch   rf     0      fanrect_match pin={pin} freq={freq}
vhold    vstore 0      {vdd}

.ic v(xcore.s1)={vdd/3} v(xcore.s2)={2*vdd/3}
+   v(mid1)={vdd/6} v(xcore.m2)={vdd/2} v(xcore.m3)={5*vdd/6}

.csparam drive_freq={freq}
.tran {1 / (60 * freq)} {300 / freq} 0 {1 / (60 * freq)}

.control
set num_threads=1
let tstart = 200 / drive_freq
let tstop  = 300 / drive_freq
run
meas tran istore avg i(vhold) from=$&tstart to=$&tstop
let iout_ua = 1e6 * istore
echo "iout_ua = $&iout_ua"
.endc

.end
