fanrect limiter_kick: ring of the limiter loop after a kick of its feed
*----------------------------------------------------------------------
* limiter_kick.sp  limiter and external store fed through 200 kohm
*----------------------------------------------------------------------
* VSTORE is fed from a source through 200 kohm, about the extracted
* core's output resistance near the clamp, so that about {ifeed} reaches
* the limiter. At tkick the source steps up by a fifth of its drop for
* 0.2 ms. The figure is the peak-to-peak of VSTORE over the last 5 ms of
* the run against that over the first 5 ms after the kick, so a loop
* that rings up or holds an oscillation reads 1 or more.

.param cext   = 100n
.param ifeed  = 10u
.param rfeed  = 200k
.param vguess = 1.8
.param vfeed  = {vguess + ifeed * rfeed}
.param vkick  = {0.2 * ifeed * rfeed}
.param tkick  = 0.5m
.param tback  = {tkick + 0.2m}
.param tstop  = {tback + 35m}

* limiter and stores, no RF
xlim   0 0 vstore 0  fanrect_limiter
xstore vstore 0  fanrect_store
cwst   vstore 0  20f
cext   vstore 0  {cext}

* feed
vfeed  src    0       pwl(0 {vfeed} {tkick} {vfeed} {tkick + 1u} {vfeed + vkick}
+                         {tback} {vfeed + vkick} {tback + 1u} {vfeed})
rfeed  src    vstore  {rfeed}

* divider start, as in the clamp runs
.nodeset v(xlim.xsense.n1)={vguess/4} v(xlim.xsense.n2)={vguess/2}
+        v(xlim.xsense.n3)={3*vguess/4}

.save v(vstore)
.tran 2u {tstop} 0 5u
.csparam tkick = {tkick}
.csparam tback = {tback}
.csparam tstop = {tstop}

.control
set num_threads=1
run

* windows
let tearly = tback + 2u
let tkickend = tback + 5m
let tlate = tstop - 5m
meas tran vmean avg v(vstore) from=0 to=$&tkick
meas tran early pp v(vstore) from=$&tearly to=$&tkickend
meas tran late pp v(vstore) from=$&tlate to=$&tstop

let tend = time[length(time) - 1]
let valid = 0
if tend > 0.999 * tstop
  if vmean > 1.0
    if vmean < 1.95
      let valid = 1
    end
  end
end

if valid > 0
  let vstore_v = vmean
  let kick_mv = 1e3 * early
  let ring_ratio = late / early
  echo "vstore_v = $&vstore_v"
  echo "kick_mv = $&kick_mv"
  echo "ring_ratio = $&ring_ratio"
else
  echo "run stopped at $&tend s or VSTORE off the clamp, no figures printed"
end
.endc

.end
