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
.include benches/chain_rest.spice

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
