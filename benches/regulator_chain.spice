*----------------------------------------------------------------------
* regulator_chain.spice  chain and regulator of the regulator decks
*----------------------------------------------------------------------
* The deck supplies rf, vdd and freq, and the stage outputs are held at
* one, two and three times VSTORE / 3.

.param level = {vdd / 3}

*----------------------------------------------------------------------
* chain
*----------------------------------------------------------------------
xtest    rf  0     mid1  out1  nwt1 nwt2 0  fanrect_stage
xtwells  nwt1 nwt2 0                        fanrect_stage_wells
xnext    rf  out1  midn  out2  nwn1 nwn2 0  fanrect_stage
xnwells  nwn1 nwn2 0                        fanrect_stage_wells
xlast    rf  out2  midl  out3  nwl1 nwl2 0  fanrect_stage
xlwells  nwl1 nwl2 0                        fanrect_stage_wells
vout1    out1  0  {level}
vout2    out2  0  {2 * level}
vout3    out3  0  {3 * level}

*----------------------------------------------------------------------
* regulator
*----------------------------------------------------------------------
vstore   vstore  0  {vdd}
xreg     rf  mid1  vstore  0  0  fanrect_regulator

* The lift on x takes microseconds to settle, so x starts at its settled
* mean (its low peak at VSTORE less a threshold, plus the RF peak).
.ic v(xreg.x) = {vdd}
