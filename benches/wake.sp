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

* PD driver, asserted at the store level and released at t = 0
vpd     pdrive 0      pwl(0 1.65 1n 0)
rpd     pdrive pd     10k

* store preset, every other node from the operating point
.ic v(vstore)=1.65

.tran {0.02/freq} {600/freq}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vstore) v(pgood) v(xdut.xswitch.gate) v(xdut.xpgood.tap)
.endc

.end
