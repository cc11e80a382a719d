fanrect collapse testbench, 1.5 V store drained into 120 kohm with RF removed

*----------------------------------------------------------------------
* collapse.sp  PGOOD and switch on a collapsing store
*----------------------------------------------------------------------

.include spice/fanrect.spice
.include benches/match.spice

* macro, match with its source off, load
xdut    rf     vstore vout   pd     pgood  0 fanrect
xnet    0      rf     0      fanrect_network
rload   vout   0      120k

* PD held low by its driver
vpd     pdrive 0      0
rpd     pdrive pd     10k

* store preset
.param  vpreset = 1.5

* A bench source holds VSTORE at the preset through the operating point
* and is disconnected at t = 0, so the store then drains through the
* closed switch into the load.
vpre    preset 0      {vpreset}
spre    preset vstore hold   0      presetsw
vhold   hold   0      pwl(0 1 0.1n 0)
.model  presetsw sw(vt=0.5 vh=0.1 ron=1 roff=1e13)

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

.include benches/limiter_start.spice

.save v(vstore) v(pgood) v(vout) v(xdut.xswitch.gate)
.tran 2n 4u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata collapse.dat v(vstore) v(pgood) v(xdut.xswitch.gate) v(vout)
.endc

.end
