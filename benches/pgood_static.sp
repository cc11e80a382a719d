fanrect pgood static testbench, VSTORE swept slowly through both thresholds

*----------------------------------------------------------------------
* pgood_static.sp  PGOOD thresholds on a near-DC VSTORE sweep
*----------------------------------------------------------------------

* The pgood bench sweeps at 18 V/ms, where the falling edge reads tens
* of millivolts below the static threshold. Here VSTORE moves at {rate}
* V/ms through each threshold's range and fast elsewhere. At 0.1 V/ms
* halving the rate moves both thresholds by under 5 mV.

* detector and its load as the top level wires them
xdut    vstore pd     pgood  0      fanrect_pgood
xswitch vstore pgood  pd     vout   0 fanrect_switch
rload   vout   0      120k
xstore  vstore 0      fanrect_store

* wire loads as estimated in the top level
cwst    vstore 0      20f
cwpg    pgood  0      5f
cwpd    pd     0      5f
cwout   vout   0      10f

* PD held low by its driver
vpd     pdrive 0      0
rpd     pdrive pd     1k

* sweep in V and ms: fast to 1.0 V, slowly to 1.8 V, fast back to
* 1.45 V, slowly to 0.7 V
* slope copies rate because signoff refuses to set a parameter in a
* deck that does not name it in braces.
.param  rate  = 0.1
.param  slope = {rate}
.param  t1    = 0.1m
.param  t2    = {t1 + 0.8m / slope}
.param  t3    = {t2 + 0.05m}
.param  t4    = {t3 + 0.75m / slope}
vramp   ramp   0      pwl(0 0 {t1} 1.0 {t2} 1.8 {t3} 1.45 {t4} 0.7)
rramp   ramp   vstore 1k

.save v(vstore) v(pgood)

* The step is capped at 1 us, a tenth of a millivolt at the rate used.
* With the default truncation tolerance and integration order some runs
* stopped with "timestep too small" on node top at a PGOOD edge, and
* others read the edge up to 2.6 mV off a run capped at 0.2 us. With
* trtol=1 and first-order steps the two agree to 0.01 mV, and none of
* 180 runs, 30 samples at each process corner at -20 and 85 C, stopped.
.options trtol=1 maxord=1
.tran 1u {t4} 0 1u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pgood_static.dat v(vstore) v(pgood)
.endc

.end
