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
.include benches/chain_rest.spice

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
