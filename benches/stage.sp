fanrect stage bench: one body-switched stage in its place in the chain
*----------------------------------------------------------------------
* stage.sp  single-stage forward, reverse and input figures
*----------------------------------------------------------------------
* The stage under test (xtest) is the first stage of a chain whose other
* two stages are driven from the same RF node, so the match sees the load
* of the whole rectifier. Every stage output is held by a source at one,
* two and three times the swept level.

.include benches/match.spice

.param level = 0.4333
.param sweep = 1

*----------------------------------------------------------------------
* drive
*----------------------------------------------------------------------
xmatch   rf     0     fanrect_match pin=-10 freq={freq}

*----------------------------------------------------------------------
* stage under test and its neighbours
*----------------------------------------------------------------------
vprobe   rf     rftest  0
xtest    rftest 0      midtest outtest nwt1 nwt2 0  fanrect_stage
xtwells  nwt1   nwt2   0          fanrect_stage_wells
vsense   outtest out1  0
xnext    rf     out1   midn   out2   nwn1 nwn2 0  fanrect_stage
xnwells  nwn1   nwn2   0          fanrect_stage_wells
xlast    rf     out2   midl   out3   nwl1 nwl2 0  fanrect_stage
xlwells  nwl1   nwl2   0          fanrect_stage_wells
vout1    out1   0      {level}
vout2    out2   0      {2 * level}
vout3    out3   0      {3 * level}

*----------------------------------------------------------------------
* reverse leakage, no RF
*----------------------------------------------------------------------
* A separate stage with its output 0.5 V above its input, which is the
* share of one stage when 1.5 V stands over the chain without RF.
rrfrev   rfrev  0      50
xrev     rfrev  0      midrev outrev nwr1 nwr2 0  fanrect_stage
xrwells  nwr1   nwr2   0          fanrect_stage_wells
vrev     outrev 0      0.5

.csparam drive_freq={freq}
.csparam run_sweep={sweep}
.tran {1 / (60 * freq)} {300 / freq} 0 {1 / (60 * freq)}

.control
set num_threads=1
let period = 1 / drive_freq
let tstart = 200 * period
let tstop  = 300 * period

* operating level
run
let vdrop1 = -v(midtest)
let vdrop2 = v(midtest) - v(out1)
let vsin   = v(rf) * sin(2 * pi * drive_freq * time)
let vcos   = v(rf) * cos(2 * pi * drive_freq * time)
let isin   = i(vprobe) * sin(2 * pi * drive_freq * time)
let icos   = i(vprobe) * cos(2 * pi * drive_freq * time)
meas tran drop1  max vdrop1    from=$&tstart to=$&tstop
meas tran drop2  max vdrop2    from=$&tstart to=$&tstop
meas tran iout   avg i(vsense)  from=$&tstart to=$&tstop
meas tran ileak  avg i(vrev)   from=$&tstart to=$&tstop
meas tran avsin  avg vsin      from=$&tstart to=$&tstop
meas tran avcos  avg vcos      from=$&tstart to=$&tstop
meas tran aisin  avg isin      from=$&tstart to=$&tstop
meas tran aicos  avg icos      from=$&tstart to=$&tstop

let vf_peak_mv  = 500 * (drop1 + drop2 + abs(drop1 - drop2))
let ifwd_ua     = 1e6 * iout
let irev_na     = -1e9 * ileak
let drop2_mv    = 1000 * drop2
let drop_gap_mv = 1000 * (drop1 - drop2)
let ratio_dec   = log10(iout / -ileak)
let vmag2       = avsin * avsin + avcos * avcos
let g_in_us     = 1e6 * (aisin * avsin + aicos * avcos) / vmag2
let c_in_ff     = 1e15 * (aicos * avsin - aisin * avcos) / vmag2 / (2 * pi * drive_freq)
echo "vf_peak_mv = $&vf_peak_mv"
echo "drop2_mv = $&drop2_mv"
echo "drop_gap_mv = $&drop_gap_mv"
echo "ifwd_ua = $&ifwd_ua"
echo "irev_na = $&irev_na"
echo "ratio_dec = $&ratio_dec"
echo "g_in_us = $&g_in_us"
echo "c_in_ff = $&c_in_ff"

* forward current and drop against the held level
* The stage_drop2 row sets sweep = 0 and reads only the operating
* level, which keeps its run near half a minute.
if run_sweep > 0
  foreach mv 330 380 480 530
    let held = $mv / 1000
    alter vout1 dc = $&held
    let held2 = 2 * held
    alter vout2 dc = $&held2
    let held3 = 3 * held
    alter vout3 dc = $&held3
    run
    let vdrop1 = -v(midtest)
    let vdrop2 = v(midtest) - v(out1)
    meas tran drop1 max vdrop1   from=$&tstart to=$&tstop
    meas tran drop2 max vdrop2   from=$&tstart to=$&tstop
    meas tran iout  avg i(vsense) from=$&tstart to=$&tstop
    let vf_mv = 500 * (drop1 + drop2 + abs(drop1 - drop2))
    let if_ua = 1e6 * iout
    echo "ifwd_ua_at_{$mv}mv = $&if_ua"
    echo "vf_peak_mv_at_{$mv}mv = $&vf_mv"
  end
end
.endc

.end
