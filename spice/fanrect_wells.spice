*----------------------------------------------------------------------
* fanrect_wells.spice  well junctions beside the drawn core
*----------------------------------------------------------------------

.subckt fanrect_wells nw1 nw2 nw3 nw4 nw5 nw6 vss

x1  nw1  nw2  vss  fanrect_stage_wells
x2  nw3  nw4  vss  fanrect_stage_wells
x3  nw5  nw6  vss  fanrect_stage_wells

.ends fanrect_wells
