fanrect wake testbench, PD released on a 1.65 V store at -10 dBm

*----------------------------------------------------------------------
* wake.sp  PGOOD and switch delay after PD release
*----------------------------------------------------------------------

.include spice/fanrect.spice
.include benches/match.spice

* macro, source and match
xdut    rf     vstore vout   pd     pgood  0 fanrect
xmatch  rf     0      fanrect_match pin={pin} freq={freq}
rload   vout   0      120k

* store preset
.param  vpreset = 1.65

* PD driver, asserted at the store level and released at t = 0
vpd     pdrive 0      pwl(0 {vpreset} 1n 0)
rpd     pdrive pd     10k

* Every node but VSTORE comes from the operating point. A bench source
* holds VSTORE at the preset through the operating point and is
* disconnected at t = 0. An .ic preset is lost when ngspice falls back to
* a transient operating point, as it does at the slow corner.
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

* boost node start
* The detector's boost node has no DC path but leakage while PD is
* asserted.
.nodeset v(xdut.xpgood.fb)=0

.include benches/limiter_start.spice

.tran {0.02/freq} {600/freq}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vstore) v(pgood) v(xdut.xswitch.gate) v(xdut.xpgood.tap)
.endc

.end
