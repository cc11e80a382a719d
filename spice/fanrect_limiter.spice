*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt and RF regulator
*----------------------------------------------------------------------
* detune carries the shunt sense's early trip to the regulator's VSTORE
* input, so the two share one sense and its mismatch.

.subckt fanrect_limiter rf mid1 vstore vss

xsense  vstore gate detune vss         fanrect_shunt_sense
xshunt  vstore gate vss                fanrect_shunt
xreg    rf     mid1 vstore detune vss  fanrect_regulator

.ends fanrect_limiter
