*----------------------------------------------------------------------
* fanrect_switch.spice  load switch and its gate logic
*----------------------------------------------------------------------

.subckt fanrect_switch vstore pgood pd vout vss

*----------------------------------------------------------------------
* gate logic
*----------------------------------------------------------------------

* PD inverter
xpdp    pdn    pd     vstore vstore sg13_hv_pmos w=1u   l=0.45u        $ minimum, static input
xpdn    pdn    pd     vss    vss    sg13_hv_nmos w=1u   l=0.45u

* NAND, gate low closes the switch
xnap1   gate   pgood  vstore vstore sg13_hv_pmos w=1u   l=0.45u        $ minimum, opening is not timed
xnap2   gate   pdn    vstore vstore sg13_hv_pmos w=1u   l=0.45u
xnan1   gate   pgood  mid    vss    sg13_hv_nmos w=2u   l=0.45u        $ pulls the pass gate down within 50 cycles
xnan2   mid    pdn    vss    vss    sg13_hv_nmos w=2u   l=0.45u

*----------------------------------------------------------------------
* pass switch
*----------------------------------------------------------------------

xpass   vout   gate   vstore vstore sg13_hv_pmos w=40u  l=0.45u ng=8   $ 390 ohm at 1.30 V, slow corner

.ends fanrect_switch
