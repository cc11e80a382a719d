*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt limiter
*----------------------------------------------------------------------
* rf and mid1 are the RF regulator's ports, and detune carries the shunt
* sense's early trip to the regulator's VSTORE input. The regulator is
* not placed yet, so all three are left open here.

.subckt fanrect_limiter rf mid1 vstore vss

xsense  vstore gate detune vss      fanrect_shunt_sense
xshunt  vstore gate vss             fanrect_shunt

.ends fanrect_limiter
