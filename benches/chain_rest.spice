*----------------------------------------------------------------------
* chain_rest.spice  chain held at its no-RF levels through the op
*----------------------------------------------------------------------
* Without RF the chain's nodes and wells sit at picoampere leakage
* levels, where Newton fails at the slow corner on the extracted core even
* from a .nodeset. They are held with .ic through the operating point and
* released at t = 0. The levels are the typical corner's, with each well
* at its diode's higher terminal. The deck sets vpreset to its VSTORE.

.ic     v(xdut.mid1)={vpreset/10} v(xdut.xrect.s1)={vpreset/5} v(xdut.xrect.m2)={vpreset/3}
+       v(xdut.xrect.s2)={vpreset/2}  v(xdut.xrect.m3)={0.7*vpreset}
+       v(xdut.nw1)={vpreset/10}      v(xdut.nw2)={vpreset/5}      v(xdut.nw3)={vpreset/3}
+       v(xdut.nw4)={vpreset/2}       v(xdut.nw5)={0.7*vpreset}    v(xdut.nw6)={vpreset}
