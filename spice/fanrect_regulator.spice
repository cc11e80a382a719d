*----------------------------------------------------------------------
* fanrect_regulator.spice  RF regulator on stage 1's forward drop
*----------------------------------------------------------------------

.subckt fanrect_regulator rf mid1 vstore detune vss

*----------------------------------------------------------------------
* actuator
*----------------------------------------------------------------------
* x follows nearly the whole RF swing while both switches are off. xhx
* lifts it towards VSTORE - Vth so that the switch drains never forward
* bias on a negative peak, and it carries only leakage once x settles.
xcd   rf    x     cap_cmim  w=18u  l=18u                           $ 0.49 pF, bottom plate at x
xmx   x     act   vss     vss     sg13_hv_nmos  w=20u  l=0.45u  ng=4  $ detector switch, 0.2 S per volt class
xmt   x     detune vss    vss     sg13_hv_nmos  w=10u  l=0.45u  ng=2  $ VSTORE input switch
xhx   vstore vstore x     vss     sg13_hv_nmos  w=0.15u l=20u        $ tens of nA at most while a switch holds x low

*----------------------------------------------------------------------
* switch drive
*----------------------------------------------------------------------
xad   act   vstore vss    vss     sg13_hv_nmos  w=0.15u l=10u        $ holds the switch off without RF

.ends fanrect_regulator
