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
xhx   vstore vstore x       vss     sg13_hv_nmos  w=0.15u l=40u         $ 0.3 uA at 1.75 V, 1.5 uA at 3.0 V while a switch holds x low

*----------------------------------------------------------------------
* reference
*----------------------------------------------------------------------
* Beta multiplier in weak inversion. The drop on xres is n.kT/q.ln 2 and
* rppd moves little over corners, so the current rises about 1.75 times
* from ss -20 C to ff 85 C, somewhat faster than the chain's load-point
* current. It is the only current drawn without RF, about 4.4 nA a branch
* at typ, and it holds its value from VSTORE = 1.0 V at ss -20 C.
xp1   c      c      vstore  vstore  sg13_hv_pmos  w=0.5u  l=2u          $ unit of the threshold mirror
xp2   g0     c      vstore  vstore  sg13_hv_pmos  w=0.5u  l=2u
xn1   g0     g0     vss     vss     sg13_hv_nmos  w=0.5u  l=8u          $ long for matching, also biases xa
xn2   c      g0     r       vss     sg13_hv_nmos  w=1u    l=8u   ng=2   $ twice xn1
xres  r      vss    vss     rppd    w=0.5u  l=10400u                    $ about 5.4 Mohm, 8.8 nA standing at 1.5 V, 17 nA at ff 85 C

* start-up
* The loop also has a state with no current, which the operating point
* can find. w sits high only in that state, because xzu's leakage then
* outweighs xzd, and xsu pulls c down until g0 takes over. xck ties c to
* VSTORE, so that a fast VSTORE rise does not raise xp3's gate drive and
* with it the threshold.
xzu   w      vstore vstore  vstore  sg13_hv_pmos  w=10u   l=0.45u       $ off, leakage only
xzd   w      g0     vss     vss     sg13_hv_nmos  w=0.15u l=40u         $ a sixteenth of xn1
xsu   c      w      vss     vss     sg13_hv_nmos  w=20u   l=0.5u   ng=4 $ wide, so that its subthreshold current starts the loop at ss -20 C
xck   c      vstore cap_cmim  w=10u  l=10u                            $ 150 fF

*----------------------------------------------------------------------
* replica and comparator
*----------------------------------------------------------------------
* xr is the pass device of stage 1 at 1/53 of its width, drawing from h
* into mid1 in the dip, and its well follows the pass device's. xa
* passes the replica's average current from o, and o falls once that
* passes xp3. Without RF o rises to VSTORE and xp3 carries nothing.
xr    mid1   mid1   h       nr      sg13_lv_pmos  w=0.6u  l=0.3u        $ same length as the pass device, 5 mV mismatch sigma
xsa   h      mid1   nr      nr      sg13_lv_pmos  w=0.15u l=0.5u        $ well to h in the dip
xsb   mid1   h      nr      nr      sg13_lv_pmos  w=0.15u l=0.5u        $ well to mid1 above h
xch   h      vss    cap_cmim  w=1.5u l=1.5u                           $ 3.4 fF, h recovers within the cycle
xcg   g0     vss    cap_cmim  w=20u  l=20u                            $ 0.6 pF, keeps h's ripple out of the reference

* xa's length sets how the threshold moves over corners. At 8 um its
* channel also settled over tens of cycles, and at 1 um fast tripped
* 26 mV above slow, at 0.5 um 40 mV below.
xa    o      g0     h       vss     sg13_hv_nmos  w=1.4u  l=0.7u   ng=4 $ slow, typ and fast trip within 11 mV of each other
xp3   o      c      vstore  vstore  sg13_hv_pmos  w=11u   l=2u   ng=22  $ twenty-two units of xp1, sets the threshold

* comparator clamp
* Below the threshold xcf takes xp3's surplus into h, so o stays near
* xpl's knee instead of rising to VSTORE. The stack xb1, xb2 sets the
* clamp a diode drop under the knee, and xab biases it from the
* replica's own current, so the clamp draws nothing without RF.
xab   vb     g0     h       vss     sg13_hv_nmos  w=0.15u l=2u          $ about a thirtieth of xa
xb1   vm     vm     vstore  vstore  sg13_hv_pmos  w=0.3u  l=0.45u       $ copy of xpl
xb2   vb     vb     vm      vm      sg13_hv_pmos  w=0.3u  l=0.45u       $ copy of xcf
xcf   h      vb     o       o       sg13_hv_pmos  w=0.3u  l=0.45u

*----------------------------------------------------------------------
* switch drive
*----------------------------------------------------------------------
* The excess of the replica over xp3 flows in xpl, and xo copies it
* sixteen times into act. xad is a fortieth of the switch at its
* length, so the switch mirrors xad and the drive is proportional.
xpl   o      o      vstore  vstore  sg13_hv_pmos  w=0.3u  l=0.45u
xo    act    o      vstore  vstore  sg13_hv_pmos  w=4.8u  l=0.45u
xad   act    act    vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u
xsk   act    g0     vss     vss     sg13_hv_nmos  w=0.5u  l=8u   ng=2   $ sinks about one reference current, holds act at VSS against the switch's drain overlap
xca   act    vss    cap_cmim  w=5u   l=5u                             $ 40 fF against the switch's drain overlap

.ends fanrect_regulator
