fanrect idle: storage-node current without RF
*----------------------------------------------------------------------
* idle.sp  held VSTORE, no RF, PD from VSTORE
*----------------------------------------------------------------------

.include spice/fanrect.spice

* macro
xdut  rf vstore vout pd pgood 0  fanrect

* held store and PD driver
vhold vstore 0     {vdd}
vpd   pddrv  0     {powerdown*vdd}
rpd   pddrv  pd    10k

* RF pin and load
* The match's inductor is the RF pin's only DC path. 120 kohm returns
* VOUT to VSS only while PD is asserted, so that the open switch's
* leakage counts. With PD low VOUT is unloaded and the switch carries
* no current whichever state it is in.
rrf   rf     0     1
rload vout   0     {120e3/max(powerdown, 1e-9)}

.save i(vhold)
.tran 10n 20u 0 20n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata idle.dat i(vhold)
.endc

.end
