*----------------------------------------------------------------------
* fanrect_regulator.spice  RF regulator on stage 3's output diode
*----------------------------------------------------------------------

.subckt fanrect_regulator rf sense vstore vss

*----------------------------------------------------------------------
* bias
*----------------------------------------------------------------------
* Eight long hv PMOS with their gates at VSS act as a resistor whose
* current moves little over the corners. One such device alone draws 7
* to 11 nA at 1.0 V and 42 to 44 nA at 1.5 V over the three corners.
xr1   r1    vss   vstore  vstore  sg13_hv_pmos  w=0.15u  l=50u
xr2   r2    vss   r1      r1      sg13_hv_pmos  w=0.15u  l=50u
xr3   r3    vss   r2      r2      sg13_hv_pmos  w=0.15u  l=50u
xr4   r4    vss   r3      r3      sg13_hv_pmos  w=0.15u  l=50u
xr5   r5    vss   r4      r4      sg13_hv_pmos  w=0.15u  l=50u
xr6   r6    vss   r5      r5      sg13_hv_pmos  w=0.15u  l=50u
xr7   r7    vss   r6      r6      sg13_hv_pmos  w=0.15u  l=50u
xr8   bn    vss   r7      r7      sg13_hv_pmos  w=0.15u  l=50u
xbn   bn    bn    vss     vss     sg13_hv_nmos  w=1u     l=2u
xbp0  bp    bn    vss     vss     sg13_hv_nmos  w=0.25u  l=2u    $ a quarter of the chain current
xbp   bp    bp    vstore  vstore  sg13_hv_pmos  w=1u     l=2u

* cascode gate, two hv thresholds
xcg1  cg    bp    vstore  vstore  sg13_hv_pmos  w=0.25u  l=2u
xcg2  cg    cg    cg1     vss     sg13_hv_nmos  w=0.3u   l=2u
xcg3  cg1   cg1   vss     vss     sg13_hv_nmos  w=0.3u   l=2u

*----------------------------------------------------------------------
* threshold-difference reference
*----------------------------------------------------------------------
* z is the hv-lv NMOS gate-source difference at one current, with the
* lv source lifted to z. Body effect on xzl flattens it to 0.328 to
* 0.334 V over the three corners at 5 nA in scratch runs.
xzh   za    za    vss     vss     sg13_hv_nmos  w=1u     l=1u    $ 1 um square, where the difference is flattest
xzhi  za    bp    vstore  vstore  sg13_hv_pmos  w=1u     l=2u    $ same current as xzs
xzk   vstore cg   zd      vss     sg13_hv_nmos  w=1u     l=0.5u  $ cascode, keeps xzl under 1.2 V
xzl   zd    za    z       vss     sg13_lv_nmos  w=1u     l=1u
xzs   z     bn    vss     vss     sg13_hv_nmos  w=0.25u  l=2u

*----------------------------------------------------------------------
* set-point servo
*----------------------------------------------------------------------
* Three matched lv PMOS diodes from u to VSS carry the servo current, and
* the comparator holds their bottom tap at z, so u = 3 z. The same
* current runs through a matched string from VSTORE to f, which puts f
* at VSTORE - 3 z without a resistor.
xsb2  b2    b2    u       u       sg13_lv_pmos  w=0.15u  l=40u    $ wells at their sources, no body effect
xsb1  b1    b1    b2      b2      sg13_lv_pmos  w=0.15u  l=40u
xsb0  vss   vss   b1      b1      sg13_lv_pmos  w=0.15u  l=40u

xqa   qa0   b1    sp      vss     sg13_lv_nmos  w=2u     l=2u
xqb   qb0   z     sp      vss     sg13_lv_nmos  w=2u     l=2u
xka   qa    cg    qa0     vss     sg13_hv_nmos  w=1u     l=0.5u
xkb   o     cg    qb0     vss     sg13_hv_nmos  w=1u     l=0.5u
xqt   sp    bn    vss     vss     sg13_hv_nmos  w=0.25u  l=2u
xla   qa    qa    vstore  vstore  sg13_hv_pmos  w=1u     l=2u
xlb   o     qa    vstore  vstore  sg13_hv_pmos  w=1u     l=2u
xco   vstore o    cap_cmim  w=5u  l=5u                            $ servo compensation, 37 fF

* current copies, all from o
xms   u     o     vstore  vstore  sg13_hv_pmos  w=0.3u   l=10u
xms2  c     o     vstore  vstore  sg13_hv_pmos  w=0.3u   l=10u
xmc   c     c     vss     vss     sg13_hv_nmos  w=1u     l=2u
xmf   f     c     vss     vss     sg13_hv_nmos  w=1u     l=2u    $ xmf and xmf2 sink the string and the replica current
xmf2  f     c     vss     vss     sg13_hv_nmos  w=1u     l=2u

xsa0  a1    a1    vstore  vstore  sg13_lv_pmos  w=0.15u  l=40u
xsa1  a2    a2    a1      a1      sg13_lv_pmos  w=0.15u  l=40u
xsa2  f     f     a2      a2      sg13_lv_pmos  w=0.15u  l=40u
xcf   vstore f    cap_cmim  w=6u  l=6u                            $ f follows VSTORE on fast edges

*----------------------------------------------------------------------
* replica and peak detector
*----------------------------------------------------------------------
* xm1 conducts only in the dip of the sense node, when VSTORE - sense
* passes 3 z by the replica's gate drive. xm3 matches it and sits at the
* same source level at the set point, so body effect cancels.
xm3i  g     o     vstore  vstore  sg13_hv_pmos  w=0.3u   l=10u
xm3   g     g     f       vss     sg13_hv_nmos  w=1u     l=0.5u
xcg   g     f     cap_cmim  w=10u l=10u                           $ 150 fF, holds g against the coupling from sense
xmk   det   vstore m1d    vss     sg13_hv_nmos  w=1u     l=0.5u  $ keeps det off the sense swing
xcm   m1d   vss   cap_cmim  w=6u  l=6u
xml   m1d   c     vss     vss     sg13_hv_nmos  w=0.25u  l=2u    $ gives m1d a DC path, without it the operating point fails
xm1   m1d   g     sense   vss     sg13_hv_nmos  w=2u     l=0.5u  $ 2 fF or so on the sense node
xdi   det   o     vstore  vstore  sg13_hv_pmos  w=0.3u   l=10u
xcdt  vstore det  cap_cmim  w=2u  l=2u                            $ det follows VSTORE on a power-up edge

*----------------------------------------------------------------------
* error stage and actuator
*----------------------------------------------------------------------
xmp   act   det   vstore  vstore  sg13_hv_pmos  w=4u     l=0.45u $ microamperes once det falls
xmd   act   act   vss     vss     sg13_hv_nmos  w=0.15u  l=4u    $ weak, lets act reach VSTORE
xcd   rf    x     cap_cmim  w=18.3u l=18.3u                       $ 0.50 pF, bottom plate at x
xmx   x     act   vss     vss     sg13_hv_nmos  w=10u    l=0.45u  ng=2

.ends fanrect_regulator
