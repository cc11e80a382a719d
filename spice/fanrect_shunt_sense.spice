*----------------------------------------------------------------------
* fanrect_shunt_sense.spice  storage-node shunt sense and trip stage
*----------------------------------------------------------------------
* The trip stage balances where VSTORE / 4 equals the gate-source
* difference of an hv and an lv NMOS at the current ratio that xmh and the
* output mirrors set. The two threshold kinds move together over process
* and temperature, so the clamp moves far less than a diode stack would.

.subckt fanrect_shunt_sense vstore drive detune vss

*----------------------------------------------------------------------
* divider, VSTORE / 4 steps
*----------------------------------------------------------------------
* Each diode sits in its own n-well with the well at its source, so all
* four carry the same current and the taps divide exactly.
xd4   n3    n3    vstore  vstore  sg13_lv_pmos  w=0.15u  l=50u   $ 4 nA at ff 85 C and 1.6 V, 40 pA at ss -20 C and 1.5 V
xd3   n2    n2    n3      n3      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4
xd2   n1    n1    n2      n2      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4
xd1   vss   vss   n1      n1      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4

* The capacitors set the division on fast edges, where the diodes are far
* too slow. xcu makes up for the tail and pair gates that load tap n2.
xc4   vstore  n3   cap_cmim  w=10u  l=10u   $ 150 fF, large against the tap loads
xc3   n3      n2   cap_cmim  w=10u  l=10u   $ same as xc4
xc2   n2      n1   cap_cmim  w=10u  l=10u   $ same as xc4
xc1   n1      vss  cap_cmim  w=10u  l=10u   $ same as xc4
xcu   vstore  n2   cap_cmim  w=4u   l=4u    $ 24 fF, balances the gate load on n2 at ss -20 C

*----------------------------------------------------------------------
* threshold-difference pair
*----------------------------------------------------------------------
* Balance at n2 - n1 = VSTORE / 4. The pair is 2 um long because its
* mismatch and the mirrors' set most of the clamp's spread, and the longer
* pair also tracks better over the corners.
xmh   a     n2    sp    vss   sg13_hv_nmos  w=3u    l=2u     $ with the 1:2 pull-down mirror, sets the trip near 1.75 V at ss
xml   cl    n1    sp    vss   sg13_lv_nmos  w=2u    l=2u     $ long for matching
xmc   c     n3    cl    vss   sg13_hv_nmos  w=1u    l=0.5u   $ cascode, keeps xml under 1.2 V with VSTORE at 3 V
xtl   sp    n2    vss   vss   sg13_hv_nmos  w=0.15u l=50u    $ tail, 1 nA at ss -20 C and 10 nA at ff 85 C at 1.6 V, small gate load on n2

* Rising VSTORE pushes current through xcb into xmm, and xt2 adds ten
* times that to the tail, so the pair follows a power-up edge and holds
* the gate down against xcf during a slow start. The boost is zero at DC.
xcb   vstore  m    cap_cmim  w=6u  l=6u             $ 54 fF, boost of 0.3 uA at 0.6 mV/ns
xmm   m     m     vss   vss   sg13_hv_nmos  w=0.3u  l=1u     $ boost mirror input
xt2   sp    m     vss   vss   sg13_hv_nmos  w=3u    l=1u     $ ten times xmm

* Below about 1.45 V at ss -20 C the mirrors carry almost nothing, and
* xcf and xcs hold drive near half of VSTORE on a rise. xbd sinks as
* much from drive as xcb feeds into xmm, so the shunt stays off during a
* start. It also cancels xcf's lift on a fast edge above the clamp.
xbd   drive m     vss   vss   sg13_hv_nmos  w=0.3u  l=1u     $ same as xmm, half of it leaves 12 uA at 1.4 V on a 3.3 us ramp

*----------------------------------------------------------------------
* output mirrors
*----------------------------------------------------------------------
* The mirrors run in weak inversion, where a current error moves the
* balance directly, so they are 2 um long as well. The hv current goes
* to detune first, where xnd takes 1.65 times xne, and the rest spills
* through xsp to drive, where xnf takes the remainder. Together they
* take about twice xne's current, which sets the shunt's trip.
xpa   a     a     vstore  vstore  sg13_hv_pmos  w=4u    l=2u   $ wide, low headroom at 1 V
xpb   detune a    vstore  vstore  sg13_hv_pmos  w=4u    l=2u   $ same as xpa
xpc   c     c     vstore  vstore  sg13_hv_pmos  w=4u    l=2u   $ same as xpa
xpd   e     c     vstore  vstore  sg13_hv_pmos  w=4u    l=2u   $ same as xpa
xne   e     e     vss     vss     sg13_hv_nmos  w=12u   l=2u   $ wide, for the match to xnd
xnd   detune e    vss     vss     sg13_hv_nmos  w=19.8u l=2u   $ 1.65 times xne, sets the detune trip
xnf   drive e     vss     vss     sg13_hv_nmos  w=8.1u  l=8u   $ sets the gap, see below

*----------------------------------------------------------------------
* detune spill
*----------------------------------------------------------------------
* The gap between the two trips depends only on how xnf's current
* compares with xnd's, so the pair and the mirrors move both trips
* together and the gap keeps a sigma near 1.3 mV. With equal lengths
* the gap grows with absolute temperature, 1.42 times from ss -20 C to
* ff 85 C. xnf is therefore 8 um long, where its threshold sits lower
* than xnd's, so that its share falls as the temperature rises and the
* gap grows only 1.29 times. xsp's gate sits on e, not on a divider
* tap, so that detune's swing does not couple into the taps.
xsp   drive e     detune  vstore  sg13_hv_pmos  w=1u    l=0.45u   $ holds detune one |Vtp| above e while drive is low

* The spill path has a pole near 50 kHz at ff 85 C, where xsp carries
* about a nanoampere. xcs carries the loop signal around it, and is
* kept small because detune's rise kicks drive through it.
xcs   detune  drive  cap_cmim  w=3.6u  l=3.6u   $ 20 fF, phase margin 58 deg at ff 85 C and 10 uA

* xcf gives the loop its zero.
xcf   vstore  drive  cap_cmim  w=4u  l=4u   $ 24 fF, larger stalls a slow start at ss -20 C

.ends fanrect_shunt_sense
