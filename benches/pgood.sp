fanrect pgood testbench, VSTORE swept up to 1.8 V and back to 0 V

*----------------------------------------------------------------------
* pgood.sp  PGOOD thresholds over a slow VSTORE sweep
*----------------------------------------------------------------------

* detector and its load
xdut    vstore pd     pgood  0      fanrect_pgood
xswitch vstore pgood  pd     vout   0 fanrect_switch
rload   vout   0      120k

* The store capacitor smooths the load step at each switch edge, which
* otherwise reaches VSTORE within picoseconds and stalls the step control.
xstore  vstore 0      fanrect_store

* wire loads as estimated in the top level
cwst    vstore 0      20f
cwpg    pgood  0      5f
cwpd    pd     0      5f
cwout   vout   0      10f

* supply ramp, 0 to 1.8 V and back in 200 us
vramp   ramp   0      pwl(0 0 100u 1.8 200u 0)
rramp   ramp   vstore 1k

* PD held low by its driver
vpd     pdrive 0      0
rpd     pdrive pd     10k

* The step is capped at 20 ns and held to first order. With the default
* cap about one mismatch sample in twenty stalls at a PGOOD edge on node
* top, with the upper rhigh segment's model implicated, and with the cap
* alone one in ninety still did.
.control
set num_threads=1
option maxord=1
tran 50n 200u 0 20n
set wr_singlescale
set wr_vecnames
wrdata pgood.dat v(vstore) v(pgood)
.endc

.end
