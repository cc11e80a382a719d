*----------------------------------------------------------------------
* fanrect_rectifier.spice  three-stage body-switched Dickson core
*----------------------------------------------------------------------

.subckt fanrect_rectifier rf vstore vss

x1  rf  vss  s1      vss  fanrect_stage
x2  rf  s1   s2      vss  fanrect_stage
x3  rf  s2   vstore  vss  fanrect_stage

.ends fanrect_rectifier
