*----------------------------------------------------------------------
* fanrect_store.spice  on-chip storage capacitor
*----------------------------------------------------------------------

.subckt fanrect_store vstore vss

* eight 41 x 41 um units, 2.53 pF each
xc1  vstore  vss  cap_cmim  w=41u  l=41u
xc2  vstore  vss  cap_cmim  w=41u  l=41u
xc3  vstore  vss  cap_cmim  w=41u  l=41u
xc4  vstore  vss  cap_cmim  w=41u  l=41u
xc5  vstore  vss  cap_cmim  w=41u  l=41u
xc6  vstore  vss  cap_cmim  w=41u  l=41u
xc7  vstore  vss  cap_cmim  w=41u  l=41u
xc8  vstore  vss  cap_cmim  w=41u  l=41u

.ends fanrect_store
