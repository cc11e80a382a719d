fanrect main: output voltage into 120 kohm at -10 dBm
*----------------------------------------------------------------------
* main.sp  whole macro driving 120 kohm from RF
*----------------------------------------------------------------------

.include spice/fanrect.spice
.include benches/match.spice

* macro and source
xdut  rf vstore vout pd pgood 0  fanrect
xmatch rf 0  fanrect_match pin={pin} freq={freq}

* load and PD driver
rload vout  0     120k
vpd   pddrv 0     0
rpd   pddrv pd    10k

* preset
* VSTORE starts at 1.30 V plus the switch drop at 10.8 uA, the chain at
* its settled levels with RF, and every other node comes from the
* operating point with PGOOD high and the switch closed. The detector
* state is held with .ic because the preset sits inside the hysteresis
* band, where a .nodeset on PGOOD left the switch open at the slow corner.
.param   vpreset = 1.305
.ic      v(vstore)={vpreset}
.ic      v(xdut.xrect.s1)={vpreset/3} v(xdut.xrect.s2)={2*vpreset/3}
+        v(xdut.mid1)={vpreset/6} v(xdut.xrect.m2)={vpreset/2} v(xdut.xrect.m3)={5*vpreset/6}
.ic      v(pgood)={vpreset} v(xdut.xpgood.trip)=0 v(vout)=1.30

.include benches/limiter_start.spice

.save v(vout) v(vstore)
* about four storage time constants at the slow corner
.param   cycles = 7000
.tran {1/(40*freq)} {cycles/freq} {(cycles-600)/freq} {1/(40*freq)}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata main.dat v(vout) v(vstore)
.endc

.end
