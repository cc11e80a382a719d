*----------------------------------------------------------------------
* fanrect_shunt_sense.spice  storage-node shunt sense and trip stage
*----------------------------------------------------------------------
* The trip stage balances where VSTORE / 4 equals the gate-source
* difference of an hv and an lv NMOS at the current ratio that xmh and the
* output mirrors set. The two threshold kinds move together over process
* and temperature, so the clamp moves far less than a diode stack would.
*
* The shunt's loop must hold its margin with any external store on
* VSTORE, whose capacitance then sets the crossover anywhere from a few
* hertz to about a megahertz. The loop's transconductance therefore falls
* from DC to high frequency by no more than about ten, in two steps. The
* droop follower lifts the divider by a ninth of its source, which ends
* the trip stage's integration, and xcl adds a lead in the hv branch. xcf
* then carries the gate at high frequency.

.subckt fanrect_shunt_sense vstore drive detune vss

*----------------------------------------------------------------------
* divider, VSTORE / 4 steps
*----------------------------------------------------------------------
* Each diode sits in its own n-well with the well at its source, so all
* four carry the same current and the taps divide exactly. The divider
* stands on the droop tap fb, not on VSS.
xd4   n3    n3    vstore  vstore  sg13_lv_pmos  w=0.15u  l=50u   $ 4 nA at ff 85 C and 1.6 V, 40 pA at ss -20 C and 1.5 V
xd3   n2    n2    n3      n3      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4
xd2   n1    n1    n2      n2      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4
xd1   fb    fb    n1      n1      sg13_lv_pmos  w=0.15u  l=50u   $ same as xd4

* The capacitors set the division on fast edges, where the diodes are far
* too slow. xcu makes up for the tail and pair gates that load tap n2.
xc4   vstore  n3   cap_cmim  w=10u  l=10u   $ 150 fF, large against the tap loads
xc3   n3      n2   cap_cmim  w=10u  l=10u   $ same as xc4
xc2   n2      n1   cap_cmim  w=10u  l=10u   $ same as xc4
xc1   n1      fb   cap_cmim  w=10u  l=10u   $ same as xc4
xcu   vstore  n2   cap_cmim  w=7u   l=7u    $ 74 fF, against the gate loads on n2, sized for the loop's margin

*----------------------------------------------------------------------
* threshold-difference pair
*----------------------------------------------------------------------
* Balance at n2 - n1 = VSTORE / 4. The pair is 2 um long because its
* mismatch and the mirrors' set most of the clamp's spread, and the longer
* pair also tracks better over the corners.
xmh   a     n2    sp    vss   sg13_hv_nmos  w=4.3u  l=2u     $ sets the onset near 1.70 V at ss, so the droop fits under 1.95 V
xml   cl    n1    sp    vss   sg13_lv_nmos  w=2u    l=2u     $ long for matching
xmc   c     n3    cl    vss   sg13_hv_nmos  w=1u    l=0.5u   $ cascode, keeps xml under 1.2 V with VSTORE at 3 V
xtl   sp    n2    vss   vss   sg13_hv_nmos  w=0.15u l=50u    $ tail, 1 nA at ss -20 C and 10 nA at ff 85 C at 1.6 V, small gate load on n2

*----------------------------------------------------------------------
* rise boost and cancellation
*----------------------------------------------------------------------
* Rising VSTORE pushes current through xcb into xmm, and xt2 adds ten
* times that to the tail, so the pair follows a power-up edge. xmm and
* xmk carry nothing at rest, so none of this acts on the loop.
xcb   vstore  m    cap_cmim  w=6u  l=6u             $ 54 fF, boost of 0.3 uA at 0.6 mV/ns
xmm   m     m     vss   vss   sg13_hv_nmos  w=0.3u  l=1u     $ boost mirror input
xt2   sp    m     vss   vss   sg13_hv_nmos  w=3u    l=1u     $ ten times xmm

* xbd and xbe sink from drive and detune what xcf and xcl feed into
* them on a rise, so the shunt stays off during a start. Their own
* detector has xlk, which drains k at the VSTORE of an overvoltage, so
* that they do not hold the gate down after a fast rise above the clamp.
* During a start xlk carries nanoamperes.
xcc   vstore  k    cap_cmim  w=6u  l=6u             $ 54 fF, as xcb
xmk   k     k     vss   vss   sg13_hv_nmos  w=0.3u  l=1u     $ as xmm
xlk   k     n2    vss   vss   sg13_hv_nmos  w=0.15u l=50u    $ as xtl, nanoamperes during a start
xbd   drive k     vss   vss   sg13_hv_nmos  w=0.83u l=1u     $ xcf over xcc times xmk
xbe   detune k    vss   vss   sg13_hv_nmos  w=1.87u l=1u     $ xcl over xcc times xmk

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
xnf   drive e     vss     vss     sg13_hv_nmos  w=5.5u  l=8u   $ sets the gap, see below

* xcl holds a back on a rise of VSTORE, so xpb passes more of a fast
* step than of a slow one. Its corner follows the hv branch current, as
* the trip stage's own rate does, so the lead moves with the loop's
* roll-off over the corners.
xcl   a     vss   cap_cmim  w=15u  l=15u   $ 337 fF

*----------------------------------------------------------------------
* detune spill
*----------------------------------------------------------------------
* The gap between the two trips depends only on how xnf's current
* compares with xnd's, so the pair and the mirrors move both trips
* together. With equal lengths the gap grows with absolute temperature,
* 1.42 times from ss -20 C to ff 85 C. xnf is therefore 8 um long, where
* its threshold sits lower than xnd's, so that its share falls as the
* temperature rises. xsp's gate sits on e, not on a divider tap, so that
* detune's swing does not couple into the taps.
xsp   drive e     detune  vstore  sg13_hv_pmos  w=1u    l=0.45u   $ holds detune one |Vtp| above e while drive is low

* The spill path has a pole near 50 kHz at ff 85 C, where xsp carries
* about a nanoampere. xcs carries the loop signal around it, and is
* kept small because detune's rise kicks drive through it.
xcs   detune  drive  cap_cmim  w=3.6u  l=3.6u   $ 20 fF

*----------------------------------------------------------------------
* feed-forward
*----------------------------------------------------------------------
xcf   vstore  drive  cap_cmim  w=10u  l=10u    $ 150 fF, about 0.8 of VSTORE onto the gate at high frequency

*----------------------------------------------------------------------
* droop
*----------------------------------------------------------------------
* xfo follows the shunt gate, and a ninth of its source lifts the
* divider, so the clamp droops by about 0.11 V from 1 uA to 0.5 mA. The
* chain carries nothing while the shunt is off.
xfo   vstore  drive  fs    vss   sg13_hv_nmos  w=2.4u  l=0.5u   $ a tenth of the shunt's width
xra   fs      fb     vss   rhigh  w=0.5u  l=1232u            $ eight of xrb
xrb   fb      vss    vss   rhigh  w=0.5u  l=154u             $ 0.5 Mohm at typical

.ends fanrect_shunt_sense
