fanrect harvest bench: storage-node current with VSTORE held
*----------------------------------------------------------------------
* harvest.sp  current into the held storage node
*----------------------------------------------------------------------

.include spice/fanrect.spice
.include benches/match.spice

*----------------------------------------------------------------------
* macro, drive and held nodes
*----------------------------------------------------------------------
xdut     rf     vstore vout pd pgood 0  fanrect
xmatch   rf     0      fanrect_match pin={pin} freq={freq}
vhold    vstore 0      {vdd}
vpd      pdrive 0      0
rpd      pdrive pd     10k

* VOUT is unloaded and preset to the held voltage, so the switch carries no
* charge in either state. {closed} picks the detector state, which holds
* only inside the hysteresis band. It is set with .ic rather than .nodeset
* because the nodesets made the operating point fail, and the transient
* operating point that ngspice falls back to lost both presets.
.ic      v(vout)={vdd} v(pgood)={closed * vdd} v(xdut.xpgood.trip)={(1 - closed) * vdd}

* The chain starts at its settled levels with RF. Its operating point
* without RF leaves the inner stage outputs near 0.2 V, and at -12 dBm
* at the slow corner the pump then needs about 600 of the 300 cycles to
* charge the hold capacitors.
.ic v(xdut.xrect.s1)={vdd/3} v(xdut.xrect.s2)={2*vdd/3}
+   v(xdut.mid1)={vdd/6} v(xdut.xrect.m2)={vdd/2} v(xdut.xrect.m3)={5*vdd/6}

.param vpreset = {vdd}
.include benches/limiter_start.spice

.tran {1 / (60 * freq)} {300 / freq} 0 {1 / (60 * freq)}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata harvest.dat i(vhold) v(pgood) v(xdut.xswitch.gate) v(vout)
.endc

.end
