*----------------------------------------------------------------------
* fanrect_rectifier.spice  three-stage body-switched Dickson core
*----------------------------------------------------------------------
* mid1 is stage 1's middle node, whose depth below VSS the RF regulator
* watches. The six wells are ports, and fanrect_wells carries their
* junctions.

.subckt fanrect_rectifier rf vstore mid1 nw1 nw2 nw3 nw4 nw5 nw6 vss

x1  rf  vss  mid1   s1      nw1  nw2  vss  fanrect_stage
x2  rf  s1   m2     s2      nw3  nw4  vss  fanrect_stage
x3  rf  s2   m3     vstore  nw5  nw6  vss  fanrect_stage

.ends fanrect_rectifier
