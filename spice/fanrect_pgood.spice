*----------------------------------------------------------------------
* fanrect_pgood.spice  threshold-tracking power-good detector
*----------------------------------------------------------------------

.subckt fanrect_pgood vstore pd pgood vss

*----------------------------------------------------------------------
* divider
*----------------------------------------------------------------------

* header
xhead   top    pd     vstore vstore sg13_hv_pmos w=2u   l=0.45u        $ about 1 mV drop at 1.5 V

* eight rhigh segments above the tap, rhigh and rppd below it
xr1     top    d1     vss           rhigh        w=0.5u l=154u         $ 0.5 Mohm at typical
xr2     d1     d2     vss           rhigh        w=0.5u l=154u
xr3     d2     d3     vss           rhigh        w=0.5u l=154u
xr4     d3     d4     vss           rhigh        w=0.5u l=154u
xr5     d4     d5     vss           rhigh        w=0.5u l=154u
xr6     d5     d6     vss           rhigh        w=0.5u l=154u
xr7     d6     d7     vss           rhigh        w=0.5u l=154u
xr8     d7     tap    vss           rhigh        w=0.5u l=154u
xr9     tap    d9     vss           rhigh        w=0.5u l=154u
xr10    d9     d10    vss           rppd         w=0.5u l=486u         $ 0.25 Mohm
xr11    d10    foot   vss           rppd         w=0.5u l=486u

* The rppd half of the lower leg raises the tap ratio with temperature
* and lowers it at the high-resistance corner, which cancels the
* comparator's own drift. An all-rhigh divider spreads the rising
* threshold over about 0.3 V across the corners.

* speed-up capacitors
xctop   top    tap                  cap_cmim     w=14u  l=14u          $ 0.29 pF, set by the wake bench
xcbot   tap    foot                 cap_cmim     w=20u  l=20u          $ 0.6 pF, swamps the tap device gate

* foot diode
xfoot   foot   foot   vss    vss    sg13_hv_nmos w=32u  l=2u           $ 12 nA per square, subthreshold

*----------------------------------------------------------------------
* Schmitt inverter
*----------------------------------------------------------------------

* The tap device is compared with copies of the foot current, not with
* a PMOS load, because a CMOS input stage reads the tap as high at
* every VSTORE once the foot diode sets a floor of one threshold.

* signal leg
xsense  sig    tap    vss    vss    sg13_hv_nmos w=1.5u l=11.5u        $ with the tap ratio sets both thresholds
xsdiode sig    sig    vstore vstore sg13_hv_pmos w=3u   l=3u           $ matching against the wake delay
xsmir   cmp    sig    vstore vstore sg13_hv_pmos w=3u   l=3u           $ equal to the diode

* reference legs
* Both legs, 13 um in all, set the rising threshold and xref alone the
* falling one. The split centres the static falling threshold in 0.80 to
* 1.20 V over ss, tt and ff at -20 and 85 C, where it spans 0.93 to
* 1.08 V without mismatch and has a sigma of 26 to 31 mV.
xref    cmp    foot   vss    vss    sg13_hv_nmos w=5.8u l=2u           $ same length as the foot diode
xrefhys cmp    foot   hys    vss    sg13_hv_nmos w=7.2u l=2u           $ sets the hysteresis
xhys    hys    trip   vss    vss    sg13_hv_nmos w=1u   l=0.45u        $ switch, minimum size

* power-down clamp
xpdcmp  cmp    pd     vss    vss    sg13_hv_nmos w=1u   l=0.45u        $ minimum, overrides the mirror

* falling-edge boost
* The comparator node slews on the difference of two currents of a few
* nA, so a fast fall of VSTORE left PGOOD high far below the falling
* threshold. While VSTORE falls, xcfall draws its charge from cmp through
* xfollow, and xfrest takes the charge of a rise. Nothing flows at rest.
xcfall  vstore fb                   cap_cmim     w=7u   l=7u           $ 74 fF, most that never falls above a near-DC sweep
xfollow cmp    foot   fb     vss    sg13_hv_nmos w=1u   l=1u           $ passes the whole cap current
xfrest  fb     fb     vss    vss    sg13_hv_nmos w=1u   l=1u           $ same as xfollow

* inverter
xtripp  trip   cmp    vstore vstore sg13_hv_pmos w=1u   l=0.45u        $ minimum, loads only two gates
xtripn  trip   cmp    vss    vss    sg13_hv_nmos w=1u   l=0.45u

*----------------------------------------------------------------------
* output
*----------------------------------------------------------------------

* PGOOD is held low while the header is off, because below about
* 0.5 V the divider carries no current and the comparator has no
* defined state.
xtopp   topn   top    vstore vstore sg13_hv_pmos w=1u   l=0.45u        $ minimum, static input
xtopn   topn   top    vss    vss    sg13_hv_nmos w=1u   l=0.45u

* Below about 0.45 V the gates are too slow to follow a VSTORE ramp,
* so the capacitor holds PGOOD to VSS by coupling alone.
xcpgood pgood  vss                  cap_cmim     w=5u   l=5u           $ 38 fF

* NOR of trip and topn
xoutp1  pu     trip   vstore vstore sg13_hv_pmos w=2u   l=0.45u        $ twice the NMOS for the series pair
xoutp2  pgood  topn   pu     vstore sg13_hv_pmos w=2u   l=0.45u
xoutn1  pgood  trip   vss    vss    sg13_hv_nmos w=1u   l=0.45u        $ minimum
xoutn2  pgood  topn   vss    vss    sg13_hv_nmos w=1u   l=0.45u

*----------------------------------------------------------------------
* PD keeper
*----------------------------------------------------------------------

* holding device, on while the divider is powered
xkbufp  topb   topn   vstore vstore sg13_hv_pmos w=1u   l=0.45u        $ minimum, static input
xkbufn  topb   topn   vss    vss    sg13_hv_nmos w=1u   l=0.45u
xkeep   pd     topb   vss    vss    sg13_hv_nmos w=0.3u l=4u           $ weak, off once PD is high

* bleed, on with PD high as well so that a released pin returns low
xbleed1 pd     vstore b1     vss    sg13_hv_nmos w=0.3u l=100u         $ 600 um in all, 20 nA at 1.5 V fast and hot
xbleed2 b1     vstore b2     vss    sg13_hv_nmos w=0.3u l=100u
xbleed3 b2     vstore b3     vss    sg13_hv_nmos w=0.3u l=100u
xbleed4 b3     vstore b4     vss    sg13_hv_nmos w=0.3u l=100u
xbleed5 b4     vstore b5     vss    sg13_hv_nmos w=0.3u l=100u
xbleed6 b5     vstore vss    vss    sg13_hv_nmos w=0.3u l=100u

.ends fanrect_pgood
