fanrect regulator trip bench: stage 1, regulator and match, drive ramped up
*----------------------------------------------------------------------
* regulator_trip.sp  depth at the switch's on-point over the load depth
*----------------------------------------------------------------------
* Stages 2 and 3 stay in place so that the match sees the whole chain,
* and every stage output is held at one, two and three times VSTORE / 3.
* The drive settles at -10 dBm and then rises by 3 dB over 250 cycles.

.include benches/match.spice

.param amp      = {sqrt(0.4 * pow(10, -10 / 10))}
.param rise     = {pow(10, 3 / 20) - 1}
.param settle   = 120
.param ramp     = 250

*----------------------------------------------------------------------
* drive
*----------------------------------------------------------------------
bsource  source  0  v = {amp} * (1 + {rise} * min(1, max(0, time * {freq} - {settle}) / {ramp}))
+                       * sin({2 * pi * freq} * time)
xnet     source  rf  0  fanrect_network

.include benches/regulator_chain.spice

*----------------------------------------------------------------------
* on-point
*----------------------------------------------------------------------
* A copy of the detector switch, its gate at the regulator's drive and
* 0.1 V on its drain, marks the on-point where it passes 10 uA (0.1 mS,
* about a thirtieth of the detuning capacitor's susceptance). The drive
* is filtered over 10 ns so that its RF ripple does not count.
bdrive   drive 0  v = v(xreg.act)
rfilter  drive gate  10k
cfilter  gate  0  1p
vdrain   drain 0  0.1
xcopy    drain gate 0 0  sg13_hv_nmos  w=20u  l=0.45u  ng=4

.csparam drive_freq = {freq}
.csparam settle_cycles = {settle}
.tran {1 / (50 * freq)} {(settle + ramp) / freq} 0 {1 / (50 * freq)}

.control
set num_threads=1
let period = 1 / drive_freq
let load_from = (settle_cycles - 20) * period
let load_to   = settle_cycles * period

run
let depth = -v(mid1)
let icopy = -i(vdrain)
meas tran depth_load max depth from=$&load_from to=$&load_to
meas tran icopy_load max icopy from=$&load_from to=$&load_to
meas tran t_on when icopy=10u rise=1 from=$&load_to
let cycle_from = t_on - period
meas tran depth_on max depth from=$&cycle_from to=$&t_on

* The switch must still be off at the load point, or the trip lies below it.
if icopy_load < 10u
  let trip_mv = 1000 * (depth_on - depth_load)
  let depth_load_mv = 1000 * depth_load
  echo "depth_load_mv = $&depth_load_mv"
  echo "trip_mv = $&trip_mv"
end
.endc

.end
