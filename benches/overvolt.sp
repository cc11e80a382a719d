fanrect overvolt: storage-node current with VSTORE held at 3.0 V
*----------------------------------------------------------------------
* overvolt.sp  external store at 3.0 V, no RF
*----------------------------------------------------------------------
* VSTORE is ramped from 0 V to 3.0 V in 1 us through 1 ohm and held, as
* an external store charged elsewhere would hold it. The figure is the
* current averaged over the last microsecond of a 4 us run, which the
* limiter's shunt dominates.

.include spice/fanrect.spice
.include benches/match.spice

* macro, match with its source grounded
* The match is kept for the RF pin's DC path through its inductor. Its
* network is placed without the sine source, because even a -100 dBm
* sine held the time step near 60 ps and the run took over 2 minutes.
xdut   rf vstore vout pd pgood 0  fanrect
xnet   0  rf 0  fanrect_network

* held store and PD driver, VOUT open
vhold  hold  0      pulse(0 3.0 0 1u 1u 1 2)
rhold  hold  vstore 1
vpd    pddrv 0      0
rpd    pddrv pd     10k

.save v(vstore) i(vhold)
.tran 10n 4u 0 10n uic

.control
set num_threads=1
run
meas tran vend avg v(vstore) from=3u to=4u
meas tran iend avg i(vhold)  from=3u to=4u
let istore_ma = -1e3 * iend
echo "vstore_v = $&vend"
echo "istore_ma = $&istore_ma"
.endc

.end
