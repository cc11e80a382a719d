*----------------------------------------------------------------------
* fanrect_stage_wells.spice  well junctions beside one drawn stage
*----------------------------------------------------------------------
* The kit's n-well-to-substrate model (ddnwpsub) is reached through
* isolbox with its isolated p-well pin tied to the well, which shorts the
* inner junction and leaves exactly the well-to-substrate junction. The
* sign-off tool accepts isolbox as a kit device but not ddnwpsub.

.subckt fanrect_stage_wells nw1 nw2 vss

xw1   nw1  nw1  vss  isolbox  w=11.95u  l=4.62u   $ diode 1's drawn NWell is one rectangle, so w l and 2 (w + l) give its area and perimeter
xw2   nw2  nw2  vss  isolbox  w=11.95u  l=4.62u   $ diode 2's NWell, the same rectangle

.ends fanrect_stage_wells
