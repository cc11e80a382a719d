fanrect stage fit bench: one drawn stage at set RF amplitudes and held outputs
*----------------------------------------------------------------------
* stage_fit.sp  stage current and input current for the model
*----------------------------------------------------------------------
* Run by python -m fanrect.model, which puts the corner's header and the
* bench's cells in front of this deck. The RF pin is driven from a bare
* source so that the amplitude of the law is known exactly, and the match
* is left to the model. The amplitude rises over the first 10 cycles,
* because a full-amplitude start at a low held output pulls the first
* well under the substrate and stalls the time step.

.param amp = 0.7 level = 0.4333 probe_in = 0 probe_out = 0

*----------------------------------------------------------------------
* stage, wells, drive and held ports
*----------------------------------------------------------------------
* The held input and output carry a small sine only in the two runs
* without RF at the end, which give the capacitance of each port.
bdrive   source 0      v = {amp} * min(1, time * {freq / 10}) * sin({2 * pi * freq} * time)
vdrive   rf     source 0
vin      in     0      dc 0 sin(0 {probe_in} {freq})
xstage   rf     in     mid    out    nw1  nw2  0  fanrect_stage
xwells   nw1    nw2    0      fanrect_stage_wells
vhold    out    0      dc {level} sin({level} {probe_out} {freq})

* The middle node starts at its settled level, half the held output for
* two equal diodes, since the pump capacitor charges only through the
* diodes and needs thousands of cycles at the low amplitudes.
.ic v(mid)={level / 2} v(nw1)={level / 2} v(nw2)={level}

.csparam drive_freq={freq}
.tran {1 / (60 * freq)} {80 / freq} 0 {1 / (60 * freq)}

.control
set num_threads=1
let period = 1 / drive_freq
let tstart = 50 * period
let tstop  = 80 * period

* grid of amplitude and held output
set amplitudes = ( 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.1 1.3 )
set levels     = ( 0.05 0.15 0.3 0.45 0.65 )
foreach amplitude $amplitudes
  foreach held $levels
    alterparam amp = $amplitude
    alterparam level = $held
    reset
    run
    let phase = 2 * pi * drive_freq * time
    let d1s = i(vdrive) * sin(phase)
    let d1c = i(vdrive) * cos(phase)
    let d3s = i(vdrive) * sin(3 * phase)
    let d3c = i(vdrive) * cos(3 * phase)
    let os  = i(vhold) * sin(phase)
    let oc  = i(vhold) * cos(phase)
    let ns  = i(vin) * sin(phase)
    let nc  = i(vin) * cos(phase)
    meas tran iout avg i(vhold) from=$&tstart to=$&tstop
    meas tran ad1s avg d1s      from=$&tstart to=$&tstop
    meas tran ad1c avg d1c      from=$&tstart to=$&tstop
    meas tran ad3s avg d3s      from=$&tstart to=$&tstop
    meas tran ad3c avg d3c      from=$&tstart to=$&tstop
    meas tran aos  avg os       from=$&tstart to=$&tstop
    meas tran aoc  avg oc       from=$&tstart to=$&tstop
    meas tran ans  avg ns       from=$&tstart to=$&tstop
    meas tran anc  avg nc       from=$&tstart to=$&tstop
    echo "fit_point $amplitude $held $&iout $&ad1s $&ad1c $&ad3s $&ad3c $&aos $&aoc $&ans $&anc"
    destroy all
  end
end

* port capacitance, no RF, 20 mV sine on one port at a time
alterparam amp = 0
alterparam level = 0.4333
alterparam probe_out = 0.02
reset
run
let phase = 2 * pi * drive_freq * time
let pc = i(vhold) * cos(phase)
meas tran apc avg pc from=$&tstart to=$&tstop
echo "fit_port out 0.02 $&apc"
destroy all

alterparam probe_out = 0
alterparam probe_in = 0.02
reset
run
let phase = 2 * pi * drive_freq * time
let pc = i(vin) * cos(phase)
meas tran apc avg pc from=$&tstart to=$&tstop
echo "fit_port in 0.02 $&apc"
destroy all
.endc

.end
