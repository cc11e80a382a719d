*----------------------------------------------------------------------
* fanrect_rectifier.spice  three-stage body-switched Dickson core
*----------------------------------------------------------------------
* sense is stage 3's middle node, which the RF regulator watches. The six
* wells are ports, and fanrect_wells carries their junctions.

.subckt fanrect_rectifier rf vstore sense nw1 nw2 nw3 nw4 nw5 nw6 vss

x1  rf  vss  m1     s1      nw1  nw2  vss  fanrect_stage
x2  rf  s1   m2     s2      nw3  nw4  vss  fanrect_stage
x3  rf  s2   sense  vstore  nw5  nw6  vss  fanrect_stage

.ends fanrect_rectifier
