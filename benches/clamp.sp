fanrect clamp: limiter current against VSTORE
*----------------------------------------------------------------------
* clamp.sp  limiter alone on a swept VSTORE
*----------------------------------------------------------------------
* A DC sweep is used, not single operating points, because the divider
* runs at tens of picoamperes at the slow cold corner and a cold operating
* point can settle on a false state there. The sweep runs down from 3.1 V,
* where the shunt is hard on and the cold start is unambiguous, and stops
* at 1.0 V. An upward sweep from 0 V met scattered Newton failures below
* 1 V at the slow corner, where the limiter runs at femtoamperes, and each
* fell back to a transient operating point. The current is read from the
* drop across the 10 ohm source resistance. The onset is VSTORE at 1 uA,
* where the sense's own draw is under 40 nA of it.

* limiter and store, no RF
xlim   0 0 vstore 0  fanrect_limiter
xstore vstore 0  fanrect_store

* copy of the RF regulator's detuning switch
* The copy's gate follows detune through a buffer so that it adds no load,
* and its drain is held at 0.1 V. Its onset is the VSTORE at which it
* passes 1 uA.
edet   gcopy  0       xlim.detune  0  1
vcopy  dcopy  0       0.1
xcopy  dcopy  gcopy   0  0  sg13_hv_nmos  w=10u  l=0.45u

* The default gmin of 1 pS is comparable with the divider's picoampere
* currents, and with it the coarse and fine sweeps settled about 0.5 mV
* apart in some mismatch samples, so gmin is lowered here.
.options gmin=1e-15

* swept source
vsup   src    0       0
rsup   src    vstore  10

.control
set num_threads=1
dc vsup 3.1 1.0 -2m
let ilim = (v(src) - v(vstore)) / 10
meas dc i150 find ilim when v(vstore)=1.5
meas dc i160 find ilim when v(vstore)=1.6
meas dc v500 find v(vstore) when ilim=5e-4 cross=1
meas dc i300 find ilim when v(vstore)=3.0

let i150_na  = 1e9 * i150
let i160_na  = 1e9 * i160
let v500ua_v = v500
let i300_ma  = 1e3 * i300
echo "i150_na = $&i150_na"
echo "i160_na = $&i160_na"
echo "v500ua_v = $&v500ua_v"
echo "i300_ma = $&i300_ma"

* coarse onsets
let icopy = -i(vcopy)
meas dc v1u find v(vstore) when ilim=1e-6 cross=1
meas dc vdetune find v(vstore) when icopy=1e-6 cross=1
let vtop = v1u + 10m
let vbottom = vdetune - 20m
meas dc itop find ilim when v(src)=$&vtop
set itop_coarse = $&itop

* fine sweep over both onsets
* The 2 mV steps are too coarse for the 1 uA points, since the shunt
* goes from tens of nanoamperes to hundreds of microamperes within
* 6 mV. The fine sweep starts with the shunt already conducting, and
* its first point must agree with the coarse sweep, or the onsets are
* not printed.
dc vsup $&vtop $&vbottom -0.1m
let ilim = (v(src) - v(vstore)) / 10
let icopy = -i(vcopy)
let itop_fine = ilim[0]
meas dc v1u find v(vstore) when ilim=1e-6 cross=1
meas dc vdetune find v(vstore) when icopy=1e-6 cross=1
meas dc drive0  find v(xlim.gate) when v(vstore)=$&v1u
meas dc detune0 find v(xlim.detune) when v(vstore)=$&vdetune
let agree = abs(itop_fine / $itop_coarse - 1) lt 0.05

let onset_v  = v1u
let detune_onset_v = vdetune
let detune_gap_mv = 1e3 * (v1u - vdetune)
if agree
  echo "onset_v = $&onset_v"
  echo "detune_onset_v = $&detune_onset_v"
  echo "detune_gap_mv = $&detune_gap_mv"
  echo "drive_onset_v = $&drive0"
  echo "detune_at_onset_v = $&detune0"
else
  echo "fine sweep starts off the coarse one, onsets not printed"
end
.endc

.end
