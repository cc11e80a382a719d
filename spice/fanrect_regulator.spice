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
xcd   rf     x      cap_cmim  w=18u  l=18u                            $ 0.49 pF, bottom plate at x
xmx   x      act    vss     vss     sg13_hv_nmos  w=20u   l=0.45u  ng=4  $ about 2 mS at 0.3 V over its threshold
xmt   x      detune vss     vss     sg13_hv_nmos  w=10u   l=0.45u  ng=2  $ VSTORE input switch
xhx   vstore vstore x       vss     sg13_hv_nmos  w=0.15u l=10u         $ 0.4 uA at most while a switch holds x low

*----------------------------------------------------------------------
* RF enable
*----------------------------------------------------------------------
* y is a small copy of x that no switch loads, so it keeps its swing
* while the regulator detunes. xre rectifies its top into e against xel.
* Without RF e stays near VSS, so the reference and every bias current
* taken from it stay off.
xcy   rf     y      cap_cmim  w=4u   l=4u                             $ 25 fF, the match absorbs it with xcd
xhy   vstore vstore y       vss     sg13_hv_nmos  w=0.3u  l=1u
xre   y      y      e       vss     sg13_hv_nmos  w=1u    l=0.5u
xce   e      vss    cap_cmim  w=3u   l=3u                             $ 15 fF, e follows RF within ten cycles
xel   e      vstore vss     vss     sg13_hv_nmos  w=0.15u l=100u        $ about 40 nA, e falls within a microsecond of RF leaving

*----------------------------------------------------------------------
* reference, I = Vgs / R
*----------------------------------------------------------------------
* The hv NMOS gate-source voltage and rhigh both fall with temperature,
* so the current moves less than either. It needs about 1.3 V of VSTORE
* at typ to reach its full value. As e rises, xck kicks b up and xst
* pulls c down to start the loop. xst turns off as b comes up.
xq1   b      a      vss     vss     sg13_hv_nmos  w=1u    l=2u
xres  a      en     vss     rhigh   w=0.5u  l=2000u                     $ 5.9 Mohm, 90 nA at typ
xen   en     e      vss     vss     sg13_hv_nmos  w=1u    l=0.5u
xq2   c      b      a       vss     sg13_hv_nmos  w=1u    l=2u
xp1   c      c      vstore  vstore  sg13_hv_pmos  w=0.5u  l=2u
xp2   b      c      vstore  vstore  sg13_hv_pmos  w=0.5u  l=2u
xst   c      e      b       vss     sg13_hv_nmos  w=0.3u  l=1u          $ start-up, off once b is within a threshold of e
xck   e      b      cap_cmim  w=3u   l=3u                             $ 15 fF, kicks b up as e rises

*----------------------------------------------------------------------
* replica and comparator
*----------------------------------------------------------------------
* xr is the pass device of stage 1 at 1/53 of its width, drawing from h
* into mid1 in the dip. xa holds h near VSS and passes the replica's
* charge from o. o falls once the replica's average passes the current
* of xp3, which sets the threshold. Its well follows the pass device's.
xr    mid1   mid1   h       nr      sg13_lv_pmos  w=0.6u  l=0.3u        $ same length as the pass device, 5 mV mismatch sigma
xsa   h      mid1   nr      nr      sg13_lv_pmos  w=0.15u l=0.5u        $ well to h in the dip
xsb   mid1   h      nr      nr      sg13_lv_pmos  w=0.15u l=0.5u        $ well to mid1 above h
xch   h      vss    cap_cmim  w=4.5u l=4.5u                           $ 30 fF, keeps h within 50 mV of VSS

xp4   g0     c      vstore  vstore  sg13_hv_pmos  w=0.5u  l=2u
xb    g0     g0     vss     vss     sg13_hv_nmos  w=0.4u  l=1u
xa    o      g0     h       vss     sg13_hv_nmos  w=2u    l=1u          $ five times xb, h sits at VSS at the threshold current
xp3   o      c      vstore  vstore  sg13_hv_pmos  w=2.5u  l=2u          $ five times the reference, sets the threshold

*----------------------------------------------------------------------
* switch drive
*----------------------------------------------------------------------
* The excess of the replica over xp3 flows in xpl, and xo copies it
* eight times into act. xad makes act a copy of the switch's own gate
* voltage at that current.
xpl   o      o      vstore  vstore  sg13_hv_pmos  w=0.3u  l=0.45u
xo    act    o      vstore  vstore  sg13_hv_pmos  w=2.4u  l=0.45u
xad   act    act    vss     vss     sg13_hv_nmos  w=0.15u l=4u
xsk   act    vstore vss     vss     sg13_hv_nmos  w=0.15u l=40u         $ holds act at VSS until xo passes 0.1 uA, RF or none
xca   act    vss    cap_cmim  w=5u   l=5u                             $ 40 fF against the switch's drain overlap

.ends fanrect_regulator
