*----------------------------------------------------------------------
* fanrect_stage.spice  body-switched Dickson stage
*----------------------------------------------------------------------
* The two floating wells are ports, and their junctions to the substrate
* sit beside the stage in fanrect_stage_wells. The kit's extraction
* leaves well junctions out, so a drawn stage could not carry them.

.subckt fanrect_stage rf in mid out nw1 nw2 vss

*----------------------------------------------------------------------
* diode 1, in -> mid
*----------------------------------------------------------------------
xp1   mid  mid  in   nw1  sg13_lv_pmos  w=32u   l=0.3u  ng=8   $ drops about 0.55 V at the peak current, and 0.3 um gives a lower |Vth| than 0.13 um
xa1   in   mid  nw1  nw1  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1   $ carries only well charge, so kept small, and long for an earlier turn-on
xb1   mid  in   nw1  nw1  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1   $ as xa1

*----------------------------------------------------------------------
* diode 2, mid -> out
*----------------------------------------------------------------------
xp2   out  out  mid  nw2  sg13_lv_pmos  w=32u   l=0.3u  ng=8   $ as xp1
xa2   mid  out  nw2  nw2  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1   $ as xa1
xb2   out  mid  nw2  nw2  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1   $ as xa1

*----------------------------------------------------------------------
* capacitors
*----------------------------------------------------------------------
* The pump capacitor's bottom plate (MINUS) is on the RF feed, where its
* substrate capacitance only adds to C_in instead of also lowering the
* coupling into mid.
xcp   mid  rf   cap_cmim  w=32u  l=32u   $ 1.54 pF pump, past the knee of current against size
xch   out  vss  cap_cmim  w=26u  l=26u   $ 1.01 pF hold, 0.3 pF cost 4 % of the current

.ends fanrect_stage
