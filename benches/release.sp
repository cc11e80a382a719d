fanrect release testbench, PD driver goes high-impedance with no RF

*----------------------------------------------------------------------
* release.sp  recovery of PGOOD after the PD driver lets go
*----------------------------------------------------------------------

.include spice/fanrect.spice

* macro with the RF pin returned to ground, as through the match inductor
xdut    rf     vstore vout   pd     pgood  0 fanrect
rrf     rf     0      10
rload   vout   0      120k

* store held above the rising threshold
.param  vpreset = 1.5
vstore  vhold  0      {vpreset}
rhold   vhold  vstore 100

* PD driven high through 10 kohm until the bench switch opens at 1 us
vpd     pdrive 0      1.5
rpd     pdrive pdsw   10k
sdrive  pdsw   pd     ctl    0      driver
vctl    ctl    0      pwl(0 1 1u 1 1.001u 0)
.model  driver sw(vt=0.5 vh=0.1 ron=10 roff=1e15)

* chain preset
.include benches/chain_rest.spice

* boost node start
* The detector's boost node has no DC path but leakage while PD is
* asserted.
.nodeset v(xdut.xpgood.fb)=0

.include benches/limiter_start.spice

.control
set num_threads=1
tran 2n 21u
let above = v(pgood) - 0.5 * v(vstore)
meas tran pgood_at when above=0 rise=1
meas tran pd_low_at when v(pd)=0.1 fall=1
let pd_release_us = 1e6 * (pd_low_at - 1u)
let release_us = 1e6 * (pgood_at - 1u)
print pd_release_us release_us
.endc

.end
