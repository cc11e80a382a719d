fanrect limiter_loop: phase margin of the shunt limiter loop
*----------------------------------------------------------------------
* limiter_loop.sp  Tian double injection at the shunt gate
*----------------------------------------------------------------------
* VSTORE carries the rectifier, the store, its 20 fF of wiring, the
* shunt and {cext}, an external store that defaults to none. The detector
* and the switch are left out because their hysteresis gives the solver
* false operating points here, and they add only about 1 uA and a few
* tens of fF to VSTORE. The RF regulator is left out as well, because
* its nanoampere servo makes Newton fail at the slow corner, and it adds
* about 20 nA and a few tens of fF to VSTORE. The shunt's two sub-blocks
* are placed here, and the loop is broken between the shunt sense's
* output (drive) and the shunt gate (gate) by the probe pair vprobe (0 V
* in series) and iprobe (0 A into gate).
*
*   run 1, vprobe ac 1:  V1 = v(gate)
*   run 2, iprobe ac 1:  I2 = i(vprobe)
*   T = (I2 - V1) / (V1 - I2 - 1)
*
* The phase margin is taken at every downward crossing of 0 dB and the
* smallest is printed. A loop that never reaches unity prints 180.

.include benches/match.spice

* blocks, RF source off
* Only the match network matters here. The operating point and the ac
* runs see its sine source as 0 V, so pin is a placeholder.
xrect  rf vstore mid1  nw1 nw2 nw3 nw4 nw5 nw6 0  fanrect_rectifier
xwells nw1 nw2 nw3 nw4 nw5 nw6 0                  fanrect_wells
xstore vstore 0     fanrect_store
xsense vstore drive detune 0  fanrect_shunt_sense
xshunt vstore gate 0      fanrect_shunt
xmatch rf 0  fanrect_match pin=-100 freq={freq}
cwst   vstore 0  20f

* external store
.param cext = 0
cext   vstore 0  {max(cext, 1e-18)}

* Tian probes
vprobe drive gate  dc 0
iprobe 0     gate  dc 0

* clamp current
* The clamp current comes from an ideal current source, which is open for
* the ac runs. A level held through a large inductor served while the
* loop's DC gain was near 73 dB. The shunt sense's spill cascode raised
* it to 90 to 100 dB, where the held level must be right to 0.1 uV, and
* a fresh operating point at the slow corner misses that by enough to
* leave the shunt off. A bare current source lets Newton find a false
* state near 10 V instead, so bcap sinks 1 mA/V above 2.0 V. It carries
* nothing at the clamp, and a run whose VSTORE reaches 1.95 V prints no
* figure.
.param  vhold = 1.75
ifeed  0       vstore  dc {iclamp}
bcap   vstore  0       i = 1m * max(0, v(vstore) - 2.0)
.csparam iset = {iclamp}

* chain bias
* Without RF the chain's inner nodes and wells sit at picoampere leakage
* levels. On the extracted core Newton fails on them at the slow corner
* (and at typ for 10 uA) even from a .nodeset, and the transient fallback
* lands on a false state. Each is tied through 1 Gohm
* to the typical corner's settled level, with each well at its diode's
* higher terminal. The resistors carry picoamperes at DC and load nodes
* of about 1 pF with a pole near 160 Hz, far below the loop crossing.
vchain1 chain1 0  {vhold/10}
vchain2 chain2 0  {vhold/5}
vchain3 chain3 0  {vhold/3}
vchain4 chain4 0  {vhold/2}
vchain5 chain5 0  {0.7*vhold}
rm1     chain1 mid1      1g
rs1     chain2 xrect.s1  1g
rm2     chain3 xrect.m2  1g
rs2     chain4 xrect.s2  1g
rm3     chain5 xrect.m3  1g
rw1     chain1 nw1       1g
rw2     chain2 nw2       1g
rw3     chain3 nw3       1g
rw4     chain4 nw4       1g
rw5     chain5 nw5       1g
rw6     vstore nw6       1g

* divider start
* The divider carries tens of picoamperes at the slow cold corner, so
* Newton gets the taps as a starting point and a higher iteration limit.
.options itl1=1000
.nodeset v(xsense.n1)={vhold/4} v(xsense.n2)={vhold/2} v(xsense.n3)={3*vhold/4}

.control
set num_threads=1

op
let vstore_v = v(vstore)
let iclamp_ua = 1e6 * iset
echo "vstore_v = $&vstore_v"
echo "iclamp_ua = $&iclamp_ua"
let valid = 0
if vstore_v > 1.0
  if vstore_v < 1.95
    let valid = 1
  end
end
set isvalid = $&valid

* run 1, voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 10g
set firstplot = $curplot
let v1 = v(gate)

* run 2, current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 10g
let i2 = i(vprobe)
let loop = (i2 - {$firstplot}.v1) / ({$firstplot}.v1 - i2 - 1)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)

* smallest margin over the downward unity crossings
let pm_deg = 180
let npts = length(gain_db)
let k = 1
while k < npts
  if gain_db[k-1] > 0
    if gain_db[k] <= 0
      let frac = gain_db[k-1] / (gain_db[k-1] - gain_db[k])
      let ph = phase_deg[k-1] + frac * (phase_deg[k] - phase_deg[k-1])
      let margin = 180 + ph
      while margin > 180
        let margin = margin - 360
      end
      while margin <= -180
        let margin = margin + 360
      end
      let fcross = frequency[k-1] + frac * (frequency[k] - frequency[k-1])
      echo "crossing_hz = $&fcross"
      if margin < pm_deg
        let pm_deg = margin
      end
    end
  end
  let k = k + 1
end

let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"

* no figure at all from a run without a clamp level
if $isvalid > 0
  echo "pm_deg = $&pm_deg"
else
  echo "no clamp level, pm_deg not printed"
end
.endc

.end
