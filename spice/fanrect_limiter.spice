*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt limiter
*----------------------------------------------------------------------
* The RF regulator (fanrect_regulator rf mid1 vstore detune vss) is not
* placed yet, because it misses its own rows and costs load. rf and mid1
* stay ports, and detune, the sense's early trip for the regulator's
* VSTORE input, ends here.

.subckt fanrect_limiter rf mid1 vstore vss

xsense  vstore gate detune vss         fanrect_shunt_sense
xshunt  vstore gate vss                fanrect_shunt

.ends fanrect_limiter
