#----------------------------------------------------------------------
# post.py  figures of the fanrect benches from their waveforms
#----------------------------------------------------------------------

import os
import sys

import numpy as np

from fanrect import measure

HARVEST_CYCLES = 300
WINDOW_CYCLES = 100
STEADY_V = 0.010
LOGIC_FLOOR_V = 0.3
RISE_MIN_V = 1.15
CLOSED_GATE_SHARE = 0.1
TAP_SETTLED_SHARE = 0.95
MAIN_AVERAGE_CYCLES = 20
MAIN_SLOPE_CYCLES = 500
OPEN_AVERAGE_S = 200e-9


class BenchError(Exception):
    pass


def parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        raise BenchError(f"parameter {name} was not given to the post script")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"parameter {name} is not a number: {text}") from None


def waveform(bench, columns):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.load_waveform(os.path.join(folder, f"{bench}.dat"), columns)


def emit(name, value):
    print(f"{name} = {value:.6g}")


#----------------------------------------------------------------------
# harvest
#----------------------------------------------------------------------

def harvest():
    freq = parameter("freq")
    pin = parameter("pin")
    vdd = parameter("vdd")
    data = waveform("harvest", ["i(vhold)", "v(pgood)", "v(xdut.xswitch.gate)", "v(vout)"])
    time = data["time"]

    if time[-1] * freq < HARVEST_CYCLES * (1 - 1e-6):
        raise BenchError(f"run is {time[-1] * freq:.1f} cycles, not {HARVEST_CYCLES}")
    start, stop = measure.last_cycles(time, freq, WINDOW_CYCLES)

    moves = {name: measure.span(time, data[name], start, stop)
             for name in ("v(pgood)", "v(xdut.xswitch.gate)", "v(vout)")}
    largest = measure.worst(moves.values(), "max")
    if largest > STEADY_V:
        moved = ", ".join(f"{name} {1e3 * value:.1f} mV" for name, value in moves.items())
        raise BenchError(f"switch state not steady in the window: {moved}")

    current = measure.average(time, data["i(vhold)"], start, stop)
    power = measure.average_power(time, np.full_like(time, vdd), data["i(vhold)"], start, stop)
    emit("iout_ua", 1e6 * current)
    emit("pce_pct", measure.efficiency_pct(power, pin))
    emit("delivers_1ua", 1 if current >= 1.0e-6 else 0)


#----------------------------------------------------------------------
# pgood
#----------------------------------------------------------------------

def pgood(bench="pgood"):
    data = waveform(bench, ["v(vstore)", "v(pgood)"])
    edges = measure.logic_edges(data["time"], data["v(pgood)"], data["v(vstore)"], LOGIC_FLOOR_V)
    rises = [edge for edge in edges if edge[1] == "rise"]
    falls = [edge for edge in edges if edge[1] == "fall"]
    if not rises or not falls:
        raise BenchError(f"PGOOD did not both rise and fall: {edges}")

    peak = int(np.argmax(data["v(vstore)"]))
    top = data["time"][peak]
    rise = [edge for edge in rises if edge[0] <= top]
    fall = [edge for edge in falls if edge[0] > top]
    if not rise or not fall:
        raise BenchError(f"PGOOD edges on the wrong side of the sweep's top: {edges}")

    rise_v = rise[-1][2]
    fall_v = fall[0][2]
    emit("rise_v", rise_v)
    emit("fall_v", fall_v)
    emit("hyst_mv", 1e3 * (rise_v - fall_v))
    emit("extra_edges", len(edges) - 2)


#----------------------------------------------------------------------
# wake and startup
#----------------------------------------------------------------------

def first_time(time, mask, what):
    hits = np.nonzero(mask)[0]
    if hits.size == 0:
        raise BenchError(f"{what} never happened in the run")
    return float(time[hits[0]])


def wake():
    freq = parameter("freq")
    data = waveform("wake", ["v(vstore)", "v(pgood)", "v(xdut.xswitch.gate)", "v(xdut.xpgood.tap)"])
    time = data["time"]
    vstore = data["v(vstore)"]

    high = first_time(time, data["v(pgood)"] > 0.5 * vstore, "PGOOD high")
    closed = first_time(time, data["v(xdut.xswitch.gate)"] < CLOSED_GATE_SHARE * vstore,
                        "switch closed")
    tap = data["v(xdut.xpgood.tap)"]
    settled = first_time(time, tap >= TAP_SETTLED_SHARE * tap[-1], "tap settled")

    emit("cycles", freq * measure.worst([high, closed], "max"))
    emit("tap_cycles", freq * settled)


def startup():
    freq = parameter("freq")
    data = waveform("startup", ["v(vstore)", "v(pgood)"])
    edges = measure.logic_edges(data["time"], data["v(pgood)"], data["v(vstore)"], LOGIC_FLOOR_V)
    true_rises = [edge for edge in edges if edge[1] == "rise" and edge[2] >= RISE_MIN_V]
    if not true_rises:
        raise BenchError(f"PGOOD never rose with VSTORE at {RISE_MIN_V} V or more: {edges}")
    when = true_rises[0][0]
    early = [edge for edge in edges if edge[0] < when]
    emit("cycles", freq * when)
    emit("false_edges", len(early))


#----------------------------------------------------------------------
# main and idle
#----------------------------------------------------------------------

def main_bench():
    freq = parameter("freq")
    data = waveform("main", ["v(vout)", "v(vstore)"])
    time = data["time"]
    stop = float(time[-1])
    earlier = stop - MAIN_SLOPE_CYCLES / freq
    span = MAIN_AVERAGE_CYCLES / freq

    vout = measure.average(time, data["v(vout)"], stop - span, stop)
    before = measure.average(time, data["v(vout)"], earlier - span, earlier)
    emit("vout_v", vout)
    emit("vstore_v", measure.average(time, data["v(vstore)"], stop - span, stop))
    emit("slope_mv", 1e3 * (vout - before))


def idle():
    data = waveform("idle", ["i(vhold)"])
    time = data["time"]
    start = 0.5 * float(time[-1])
    current = -measure.average(time, data["i(vhold)"], start, float(time[-1]))
    emit("istore_na", 1e9 * current)


#----------------------------------------------------------------------
# collapse
#----------------------------------------------------------------------

def collapse():
    data = waveform("collapse", ["v(vstore)", "v(pgood)", "v(xdut.xswitch.gate)", "v(vout)"])
    time = data["time"]
    vstore = data["v(vstore)"]
    edges = measure.logic_edges(time, data["v(pgood)"], vstore, LOGIC_FLOOR_V)
    if not edges or edges[0][1] != "rise" or edges[0][0] > time[0]:
        raise BenchError(f"PGOOD was not high at the start of the collapse: {edges}")
    falls = [edge for edge in edges if edge[1] == "fall"]
    if not falls:
        raise BenchError(f"PGOOD never fell: {edges}")

    stop = float(time[-1])
    start = stop - OPEN_AVERAGE_S
    if start <= falls[0][0]:
        raise BenchError(f"run ends {1e9 * (stop - falls[0][0]):.0f} ns after the PGOOD fall")
    gate = measure.average(time, data["v(xdut.xswitch.gate)"], start, stop)
    level = measure.average(time, vstore, start, stop)
    if level < LOGIC_FLOOR_V:
        raise BenchError(f"VSTORE ends at {level:.3f} V, too low to judge the switch")
    emit("fall_v", falls[0][2])
    emit("extra_edges", len(edges) - 2)
    emit("gate_share", gate / level)


BENCHES = {
    "harvest": harvest,
    "pgood": pgood,
    "pgood_static": lambda: pgood("pgood_static"),
    "wake": wake,
    "startup": startup,
    "main": main_bench,
    "idle": idle,
    "collapse": collapse,
}


def run(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m fanrect.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, measure.WaveformError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
