*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt limiter
*----------------------------------------------------------------------
* rf and mid1 are the RF regulator's ports. The regulator is not
* connected yet, so both are left open here.

.subckt fanrect_limiter rf mid1 vstore vss

xsense  vstore gate vss             fanrect_shunt_sense
xshunt  vstore gate vss             fanrect_shunt

.ends fanrect_limiter
