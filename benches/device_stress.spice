*----------------------------------------------------------------------
* device_stress.spice  largest terminal-pair voltage of the chain
*----------------------------------------------------------------------
* Include this after the control block that runs the transient. The deck
* sets stress_from with .csparam, and only samples from then on count.
* The result is devmax, and devok is 1 only if every listed node was
* found. A deck prints no figure unless devok is 1, because a node that
* is missing would otherwise read as 0 V.

*----------------------------------------------------------------------
* saved nodes
*----------------------------------------------------------------------
.save v(xdut.xrect.s1) v(xdut.xrect.s2) v(xdut.vstore_core)
+     v(xdut.mid1) v(xdut.xrect.m2) v(xdut.xrect.m3)
+     v(xdut.nw1) v(xdut.nw2) v(xdut.nw3) v(xdut.nw4) v(xdut.nw5) v(xdut.nw6)

.control

*----------------------------------------------------------------------
* rectifier diodes
*----------------------------------------------------------------------
* Stage k's first diode runs from its input to its middle node on well
* nw(2k-1), the second from the middle node to its output on nw(2k).
* Each diode gives three pairs: anode and cathode, anode and well,
* cathode and well. Node 0 is VSS.
set upper = ( 0          0          xdut.mid1  xdut.mid1     xdut.mid1  xdut.xrect.s1 )
set lower = ( xdut.mid1  xdut.nw1   xdut.nw1   xdut.xrect.s1 xdut.nw2   xdut.nw2      )

set upper = ( $upper xdut.xrect.s1 xdut.xrect.s1 xdut.xrect.m2 xdut.xrect.m2 xdut.xrect.m2 xdut.xrect.s2 )
set lower = ( $lower xdut.xrect.m2 xdut.nw3      xdut.nw3      xdut.xrect.s2 xdut.nw4      xdut.nw4      )

set upper = ( $upper xdut.xrect.s2 xdut.xrect.s2 xdut.xrect.m3 xdut.xrect.m3     xdut.xrect.m3 xdut.vstore_core )
set lower = ( $lower xdut.xrect.m3 xdut.nw5      xdut.nw5      xdut.vstore_core  xdut.nw6      xdut.nw6         )

*----------------------------------------------------------------------
* RF regulator devices on mid1 and x
*----------------------------------------------------------------------
* Every terminal pair of an lv device of xdut.xlimit.xreg that sits on
* mid1 or on the switch node x is appended to upper and lower here, and
* its nodes to the .save list above. Not filled in yet, so the figure
* covers the six diodes only.

*----------------------------------------------------------------------
* largest pair voltage
*----------------------------------------------------------------------
let window = time ge stress_from
let ground = 0 * time
let devmax = 0
let devmissing = 0
let pair = 1
while pair <= $#upper
  set high = $upper[$&pair]
  set low = $lower[$&pair]

  * A failed let leaves the scalar 0, so a missing node shows as a short vector.
  let vhigh = 0
  let vlow = 0
  strcmp highvss $high "0"
  strcmp lowvss $low "0"
  if $highvss eq 0
    let vhigh = ground
  else
    let vhigh = v($high)
  end
  if $lowvss eq 0
    let vlow = ground
  else
    let vlow = v($low)
  end

  if length(vhigh) < length(time) | length(vlow) < length(time)
    echo "node missing in pair $high $low"
    let devmissing = devmissing + 1
  else
    let pairmax = vecmax(window * abs(vhigh - vlow))
    let devmax = max(devmax, pairmax)
  end
  let pair = pair + 1
end

let devpairs = pair - 1
echo "device pairs = $&devpairs, missing = $&devmissing"
let devok = devmissing eq 0
.endc
