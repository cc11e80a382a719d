fanrect startup: cycles from an empty store to PGOOD high
*----------------------------------------------------------------------
* startup.sp  cold start into 120 kohm at -10 dBm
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

.save v(vstore) v(pgood)
.tran {1/(40*freq)} {4000/freq} 0 {1/(40*freq)} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vstore) v(pgood)
.endc

.end
