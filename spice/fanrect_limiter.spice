*----------------------------------------------------------------------
* fanrect_limiter.spice  storage-node shunt limiter
*----------------------------------------------------------------------
* The regulator's VSTORE input is tied to VSS until the shunt sense
* gives it a drive.

.subckt fanrect_limiter rf mid1 vstore vss

xsense  vstore gate vss             fanrect_shunt_sense
xshunt  vstore gate vss             fanrect_shunt
xreg    rf     mid1 vstore vss vss  fanrect_regulator

.ends fanrect_limiter
