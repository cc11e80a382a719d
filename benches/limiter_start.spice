*----------------------------------------------------------------------
* limiter_start.spice  Newton start at the shunt sense's divider taps
*----------------------------------------------------------------------
* The shunt sense's divider runs at picoamperes at the slow corner, and
* without a start at its taps Newton fails there. The transient fallback
* then leaves the trip stage in a false tripped state. The deck sets
* vpreset to the VSTORE of its operating point.

.nodeset v(xdut.xlimit.xsense.n1)={vpreset/4} v(xdut.xlimit.xsense.n2)={vpreset/2}
+        v(xdut.xlimit.xsense.n3)={3*vpreset/4}
