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

* limiter and store
xlim   0 vstore vstore 0  fanrect_limiter
xstore vstore 0  fanrect_store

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

* shunt onset and the drive seen by the RF regulator below it
meas dc v1u find v(vstore) when ilim=1e-6 cross=1
let vbelow30 = v1u - 0.03
let vbelow50 = v1u - 0.05
meas dc drive0  find v(xlim.gate) when v(vstore)=$&v1u
meas dc drive30 find v(xlim.gate) when v(vstore)=$&vbelow30
meas dc drive50 find v(xlim.gate) when v(vstore)=$&vbelow50

let i150_na  = 1e9 * i150
let i160_na  = 1e9 * i160
let v500ua_v = v500
let i300_ma  = 1e3 * i300
let onset_v  = v1u
echo "i150_na = $&i150_na"
echo "i160_na = $&i160_na"
echo "v500ua_v = $&v500ua_v"
echo "i300_ma = $&i300_ma"
echo "onset_v = $&onset_v"
echo "drive_onset_v = $&drive0"
echo "drive_30mv_below_v = $&drive30"
echo "drive_50mv_below_v = $&drive50"
.endc

.end
