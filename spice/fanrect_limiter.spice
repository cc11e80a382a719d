*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt and RF regulator
*----------------------------------------------------------------------

.subckt fanrect_limiter rf sense vstore vss

xsense  vstore gate vss             fanrect_shunt_sense
xshunt  vstore gate vss             fanrect_shunt
xreg    rf sense vstore vss         fanrect_regulator

.ends fanrect_limiter
