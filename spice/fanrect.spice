*----------------------------------------------------------------------
* fanrect.spice  fanrect macro top level
*----------------------------------------------------------------------
* Wire loads are estimates for a macro of about 0.05 mm2 and are
* replaced by extraction once the blocks are drawn.

.subckt fanrect rf vstore vout pd pgood vss

* blocks
xrect   rf_core vstore_core mid1  nw1 nw2 nw3 nw4 nw5 nw6 vss  fanrect_rectifier
xwells  nw1 nw2 nw3 nw4 nw5 nw6 vss                         fanrect_wells
xstore  vstore vss                                          fanrect_store
xlimit  rf_core mid1  vstore vss                            fanrect_limiter
xpgood  vstore pd pgood vss                                 fanrect_pgood
xswitch vstore pgood pd vout vss                            fanrect_switch

* estimated wire loads
rwrf    rf          rf_core       2      $ RF feed, 60 um of Metal5 and vias
cwrf    rf_core     vss           15f    $ RF feed to substrate, estimate
rwst    vstore_core vstore        1      $ core to store, 40 um of Metal4
cwst    vstore      vss           20f    $ VSTORE net, estimate
cwpg    pgood       vss           5f     $ PGOOD net, estimate
cwpd    pd          vss           5f     $ PD net, estimate
cwout   vout        vss           10f    $ VOUT net, estimate

.ends fanrect
