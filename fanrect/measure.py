#----------------------------------------------------------------------
# measure.py  waveform measurements for the fanrect benches
#----------------------------------------------------------------------

import math

import numpy as np

SOURCE_OHM = 50.0


class WaveformError(Exception):
    pass


#----------------------------------------------------------------------
# waveform files
#----------------------------------------------------------------------

def load_waveform(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from 'time' and each expected column name to an array.
    The file must hold exactly the expected vectors, in order, with a
    strictly increasing time and finite values.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None

    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    expected = ["time"] + list(columns)
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise WaveformError(f"{path}: header {header} is not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None

    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(expected)}


#----------------------------------------------------------------------
# averages and windows
#----------------------------------------------------------------------

def window(time, start, stop):
    """Mask of the samples from start to stop; the window must be covered."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s is not inside the run, "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    mask = (time >= start) & (time <= stop * (1 + 1e-9))
    if mask.sum() < 3:
        raise WaveformError("fewer than three samples in the window")
    return mask


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over start..stop."""
    mask = window(time, start, stop)
    t = time[mask]
    v = value[mask]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def span(time, value, start, stop):
    """Largest minus smallest value inside start..stop."""
    v = value[window(time, start, stop)]
    return float(v.max() - v.min())


def last_cycles(time, freq, cycles):
    """Start and stop of the last given number of RF cycles of a run."""
    stop = float(time[-1])
    start = stop - cycles / freq
    return start, stop


#----------------------------------------------------------------------
# power and efficiency
#----------------------------------------------------------------------

def available_power(pin_dbm):
    """Power available from the source, in W, for a level in dBm."""
    return 1e-3 * 10.0 ** (pin_dbm / 10.0)


def source_peak(pin_dbm, resistance=SOURCE_OHM):
    """Open-circuit peak of a source of the given resistance and level."""
    return math.sqrt(8.0 * resistance * available_power(pin_dbm))


def average_power(time, voltage, current, start, stop):
    """Average of voltage times current over start..stop, in W."""
    return average(time, np.asarray(voltage) * np.asarray(current), start, stop)


def efficiency_pct(power, pin_dbm):
    """A power as a share of the source's available power, in %."""
    return 100.0 * power / available_power(pin_dbm)


#----------------------------------------------------------------------
# threshold crossings
#----------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation.

    level may be a number or an array of the same length as value
    (a threshold that moves, such as half of a supply). edge is 'rise'
    or 'fall'.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    difference = np.asarray(value, dtype=float) - level
    before = difference[:-1]
    after = difference[1:]
    if edge == "rise":
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def value_at(time, value, when):
    """Value of a piecewise-linear waveform at the given time."""
    return float(np.interp(when, time, value))


def logic_edges(time, signal, supply, floor):
    """Edges of a logic signal referred to its own supply.

    The signal is high above half of the supply. Only samples with the
    supply at floor or more are judged. Returns a list of (time, edge,
    supply at the edge) with edge 'rise' or 'fall', interpolated between
    samples. A signal already high where judging starts counts as a rise
    there.
    """
    difference = np.asarray(signal, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    judged = np.asarray(supply) >= floor
    edges = []
    state = False
    previous = None
    for index in np.nonzero(judged)[0]:
        high = difference[index] > 0
        if high != state:
            if previous is None or previous != index - 1:
                when = float(time[index])
            else:
                fraction = difference[previous] / (difference[previous] - difference[index])
                when = float(time[previous] + fraction * (time[index] - time[previous]))
            edges.append((when, "rise" if high else "fall", value_at(time, supply, when)))
            state = high
        previous = index
    return edges


def worst(values, sense):
    """The worst of several figures: 'min' for a lower limit, 'max' for an upper one."""
    values = list(values)
    if not values:
        raise ValueError("no values to judge")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
