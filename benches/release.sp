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
* Without RF the chain's nodes and wells sit at picoampere leakage
* levels, where Newton fails at the slow corner on the extracted core even
* from a .nodeset. They are held with .ic through the operating point and
* released at t = 0. The levels are the typical corner's, with each well
* at its diode's higher terminal.
.ic     v(xdut.xrect.m1)={vpreset/10} v(xdut.xrect.s1)={vpreset/5} v(xdut.xrect.m2)={vpreset/3}
+       v(xdut.xrect.s2)={vpreset/2}  v(xdut.sense)={0.7*vpreset}
+       v(xdut.nw1)={vpreset/10}      v(xdut.nw2)={vpreset/5}      v(xdut.nw3)={vpreset/3}
+       v(xdut.nw4)={vpreset/2}       v(xdut.nw5)={0.7*vpreset}    v(xdut.nw6)={vpreset}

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
