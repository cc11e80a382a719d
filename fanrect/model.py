#----------------------------------------------------------------------
# model.py  rectifier, match and storage model of fanrect
#----------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares
from scipy.special import lambertw

from fanrect.measure import SOURCE_OHM, available_power
from fanrect.post import emit

ROOT = Path(__file__).resolve().parent.parent
MATCH_FILE = ROOT / "benches" / "match.spice"
FIT_DECK = ROOT / "benches" / "stage_fit.sp"
CORE_DECK = ROOT / "benches" / "core.sp"
FIT_FILE = Path(__file__).resolve().parent / "model_fit.json"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FREQ = 915e6
STAGES = 3

# row point of model_agreement
ROW_PIN_DBM = -10.0
ROW_VSTORE = 1.30

# fit weighting and refusal
FIT_FLOOR_A = 1e-6
RANGE_SLACK = 0.02
PIN_RANGE_DBM = (-20.0, 0.0)
MISMATCH_AMPLITUDES = "0.65 0.75 0.85 0.95"
MISMATCH_LEVELS = "0.3 0.45 0.6"

#----------------------------------------------------------------------
# the macro around the rectifier
#----------------------------------------------------------------------
# Thresholds and idle current at 1.5 V come from the pgood and idle benches
# at each corner without mismatch. The limiter's current at 1.60 V, its
# level at 0.5 mA and its current at 3.0 V come from the clamp bench, and
# the model joins them by an exponential and a straight line. The store,
# hold and pump capacitors are the typical cap_cmim values of
# fanrect_store and fanrect_stage.

STORE_F = 20.2e-12
HOLD_F = 1.01e-12
PUMP_F = 1.54e-12
LOAD_OHM = 120e3
SWITCH_OHM = 0.5e3
IQ_VOLTS = 1.5
LEAK_VOLTS = 1.60
CLAMP_A = 0.5e-3
TOP_VOLTS = 3.0

MACRO = {
    #         rise_v  fall_v  iq_a     leak_a     clamp_v  top_a
    "typ":  (1.387,  0.962,  353e-9,  9.99e-9,   1.839,   2.290e-3),
    "slow": (1.401,  0.996,  243e-9,  2.20e-9,   1.809,   2.093e-3),
    "fast": (1.362,  0.907,  596e-9,  31.1e-9,   1.845,   2.478e-3),
}


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


#----------------------------------------------------------------------
# N-stage rectifier law
#----------------------------------------------------------------------
# New Analysis and Design of a RF Rectifier for RFID and Implantable
# Devices, section 2, with the diode's thermal voltage V_T taken as n V_T
# of a MOS diode below threshold, the RF amplitude at the diodes as
# k V0 - d, and a loss of r I_L in every stage. Equation (5) becomes
#   I_L + I_s = I_s A(x) exp(-(U_L + N r I_L) / (2 N n V_T))
#   A(x) = 2 (2.8)^(x + 1) / (5.652 (x + 1)),  x = (k V0 - d) / (n V_T)

def law_gain(x):
    return 2 * 2.8 ** (x + 1) / (5.652 * (x + 1))


def law_current(amplitude, vstore, params, stages=STAGES, drop=0.0):
    """Load current of the chain at RF amplitude V0, output U_L and amplitude loss d."""
    saturation = params["saturation_a"]
    slope_v = params["slope"] * thermal_voltage(params["temp_c"])
    x = (params["coupling"] * np.asarray(amplitude, dtype=float) - drop) / slope_v
    loss = params["stage_loss_ohm"] / (2 * slope_v)
    drive = saturation * law_gain(x) * np.exp(-np.asarray(vstore, dtype=float) / (2 * stages * slope_v))
    if loss <= 0:
        return drive - saturation

    # I + I_s = B exp(-c (I + I_s)) solves with Lambert's W
    product = loss * drive * np.exp(loss * saturation)
    return np.real(lambertw(product)) / loss - saturation


def law_voltage(amplitude, current, params, stages=STAGES, drop=0.0):
    """Output voltage of equation (6) with the stage loss."""
    saturation = params["saturation_a"]
    slope_v = params["slope"] * thermal_voltage(params["temp_c"])
    x = (params["coupling"] * amplitude - drop) / slope_v
    ratio = (current + saturation) / (saturation * law_gain(x))
    return -2 * stages * slope_v * math.log(ratio) - stages * params["stage_loss_ohm"] * current


def phasor(params, name, amplitude, current):
    """A stage's current at a port, linear in the conduction charge and the drive."""
    per_charge, per_volt = (complex(*params[name][0]), complex(*params[name][1]))
    return per_charge * 4 * max(current, 0.0) + per_volt * amplitude


def input_admittance(amplitude, current, params, stages=STAGES):
    """Admittance of the chain at RF for the fundamental."""
    return stages * phasor(params, "drive", amplitude, current) / amplitude


#----------------------------------------------------------------------
# chain
#----------------------------------------------------------------------
# Phasors are complex amplitudes of sin (real part) and cos (imaginary
# part) against the fundamental at RF. Two losses of the chain are not in
# a lone stage with held ports:
# - every inner stage output carries the RF current that its own stage
#   and the next couple into it, so its hold capacitor ripples in phase
#   with RF and takes that much from the two diodes beside it;
# - the stages' third-harmonic current flows into the RF node, whose
#   impedance at 3 f is the match's and the chain's own, and flattens the
#   peaks of the RF voltage.

def ripple(amplitude, current, params):
    """In-phase ripple on an inner stage output."""
    injected = phasor(params, "port_current", amplitude, current)
    omega = 2 * math.pi * params["freq"]
    return (injected / (1j * omega * params["node_cap_f"])).real


def peak_flattening(amplitude, current, params, network3, stages=STAGES):
    """Third-harmonic voltage at RF at the fundamental's peaks."""
    omega3 = 6 * math.pi * params["freq"]
    node = 1 / network3 + stages * 1j * omega3 * params["drive_cap_f"]
    harmonic = -stages * phasor(params, "third", amplitude, current) / node
    return harmonic.real


def chain_current(amplitude, vstore, params, network3, stages=STAGES):
    """Load current with the chain's ripple and the RF node's harmonic in the law."""

    def balance(current):
        drop = ripple(amplitude, current, params) * (stages - 1) / stages
        flattened = amplitude - peak_flattening(amplitude, current, params, network3, stages)
        return float(law_current(flattened, vstore, params, stages, drop)) - current

    low = -params["saturation_a"] * 0.999
    high = max(float(law_current(amplitude, vstore, params, stages)), 0.0) * 2 + 1e-9
    if balance(low) <= 0:
        return low
    return brentq(balance, low, high, xtol=1e-12)


#----------------------------------------------------------------------
# L-match
#----------------------------------------------------------------------

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def read_match(path=MATCH_FILE):
    """C_S, L_P and the inductor's loss resistor from the fanrect_network subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the match: {error}") from None
    body = re.search(r"(?ims)^\.subckt\s+fanrect_network\b(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{path} holds no fanrect_network subcircuit")
    values = {}
    for line in body[1].splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower() in ("cseries", "lshunt", "rloss"):
            values[words[0].lower()] = spice_number(words[3])
    if set(values) != {"cseries", "lshunt", "rloss"}:
        raise ModelError(f"{path}: fanrect_network lacks one of cseries, lshunt, rloss")
    return values


def match_network(match, freq=FREQ):
    """Series C_S from the source, then L_P with its loss resistor to ground."""
    band = skrf.Frequency(freq, freq, 1, unit="Hz")
    line = skrf.media.DefinedGammaZ0(frequency=band, z0=SOURCE_OHM)
    shunt_leg = line.inductor(match["lshunt"]) ** line.resistor(match["rloss"]) ** line.short()
    return line.capacitor(match["cseries"]) ** line.shunt(shunt_leg)


def source_impedance(match, freq):
    """Impedance seen from RF back into the match and the 50 ohm source."""
    reflection = match_network(match, freq).s[0][1, 1]
    return SOURCE_OHM * (1 + reflection) / (1 - reflection)


def inductor_q(match, freq=FREQ):
    return 2 * math.pi * freq * match["lshunt"] / match["rloss"]


def load_amplitude(network, pin_dbm, admittance):
    """Peak voltage across a load behind the match, driven from the available power."""
    s = network.s[0]
    reflection = (1 - SOURCE_OHM * admittance) / (1 + SOURCE_OHM * admittance)
    incident = math.sqrt(2 * available_power(pin_dbm))
    outgoing = s[1, 0] * incident / (1 - s[1, 1] * reflection)
    return abs(math.sqrt(SOURCE_OHM) * (1 + reflection) * outgoing)


#----------------------------------------------------------------------
# operating point
#----------------------------------------------------------------------

def check_range(params, amplitude, vstore, stages=STAGES):
    low, high = params["amplitude_range"]
    if not low * (1 - RANGE_SLACK) <= amplitude <= high * (1 + RANGE_SLACK):
        raise ModelError(f"RF amplitude {amplitude:.3f} V is outside the fitted {low:g} to {high:g} V, refused")
    low, high = params["level_range"]
    level = vstore / stages
    if not low - RANGE_SLACK * high <= level <= high * (1 + RANGE_SLACK):
        raise ModelError(f"VSTORE {vstore:.3f} V puts {level:.3f} V on a stage, outside the fitted "
                         f"{low:g} to {high:g} V, refused")


def operating_point(pin_dbm, vstore, params, match, stages=STAGES):
    """RF amplitude, load current and input power with the store held at vstore."""
    if not PIN_RANGE_DBM[0] <= pin_dbm <= PIN_RANGE_DBM[1]:
        raise ModelError(f"input power {pin_dbm:g} dBm is outside {PIN_RANGE_DBM[0]:g} to "
                         f"{PIN_RANGE_DBM[1]:g} dBm, refused")
    network = match_network(match, params["freq"])
    network3 = source_impedance(match, 3 * params["freq"])

    def mismatch(amplitude):
        current = chain_current(amplitude, vstore, params, network3, stages)
        return load_amplitude(network, pin_dbm, input_admittance(amplitude, current, params, stages)) - amplitude

    low, high = 1e-3, 4.0
    if mismatch(low) <= 0 or mismatch(high) >= 0:
        raise ModelError(f"no RF amplitude balances the match at {pin_dbm:g} dBm and {vstore:g} V")
    amplitude = brentq(mismatch, low, high, xtol=1e-7)
    check_range(params, amplitude, vstore, stages)
    current = chain_current(amplitude, vstore, params, network3, stages)
    admittance = input_admittance(amplitude, current, params, stages)
    return {"amplitude_v": amplitude, "current_a": current, "input_w": 0.5 * amplitude ** 2 * admittance.real,
            "ripple_v": ripple(amplitude, current, params),
            "flattening_v": peak_flattening(amplitude, current, params, network3, stages)}


def macro_current(vstore, corner):
    """Own current of the limiter, detector and switch driver."""
    _, _, iq, leak, clamp_v, top = MACRO[corner]
    if vstore <= clamp_v:
        clamp = CLAMP_A * (leak / CLAMP_A) ** ((clamp_v - vstore) / (clamp_v - LEAK_VOLTS))
    else:
        clamp = CLAMP_A + (top - CLAMP_A) * (vstore - clamp_v) / (TOP_VOLTS - clamp_v)
    return iq * vstore / IQ_VOLTS + clamp


def storage_capacitance(external_f, stages=STAGES):
    """Store and external capacitor, with the chain's hold and pump capacitors by their share of
    the energy, since stage j holds j / N of VSTORE and its middle node (2 j - 1) / 2 N."""
    holds = sum((stage / stages) ** 2 for stage in range(1, stages + 1))
    pumps = sum(((2 * stage - 1) / (2 * stages)) ** 2 for stage in range(1, stages + 1))
    return STORE_F + external_f + HOLD_F * holds + PUMP_F * pumps


#----------------------------------------------------------------------
# records for the datasheet
#----------------------------------------------------------------------

def load_fit(path=FIT_FILE):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the fitted parameters {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise ModelError(f"{path} holds no corners")
    return data


def corner_params(corner, fit=None):
    fit = load_fit() if fit is None else fit
    if corner not in fit["corners"]:
        raise ModelError(f"no fitted parameters for corner {corner}")
    if corner not in MACRO:
        raise ModelError(f"no macro figures for corner {corner}")
    return fit["corners"][corner]


def store_current(pin_dbm, vstore, corner, fit=None, match=None, sigmas=0.0):
    """Current into the store held at vstore: the rectifier's less the macro's own, with the
    stages' thresholds shifted by sigmas times their spread."""
    params = dict(corner_params(corner, fit))
    if sigmas:
        # the chain averages the independent shifts of its stages
        shift = sigmas * params.get("threshold_sigma_v", 0.0) / math.sqrt(STAGES)
        params["saturation_a"] *= math.exp(-shift / (params["slope"] * thermal_voltage(params["temp_c"])))
    match = read_match() if match is None else match
    point = operating_point(pin_dbm, vstore, params, match)
    return point["current_a"] - macro_current(vstore, corner), point


def store_current_curve(pin_dbm, corner, voltages, fit=None):
    """Current into the held store against VSTORE at one input power."""
    fit = load_fit() if fit is None else fit
    match = read_match()
    return [(vstore, store_current(pin_dbm, vstore, corner, fit, match)[0]) for vstore in voltages]


def pce_sweep(corner, vstore=ROW_VSTORE, powers=None, fit=None):
    """End-to-end PCE from the available power, store held at vstore."""
    powers = np.arange(-20.0, 0.5, 2.0) if powers is None else powers
    fit = load_fit() if fit is None else fit
    match = read_match()
    rows = []
    for pin in powers:
        current, point = store_current(pin, vstore, corner, fit, match)
        spread = [store_current(pin, vstore, corner, fit, match, sigmas=side)[0] for side in (-1.0, 1.0)]
        rows.append({
            "pin_dbm": float(pin),
            "amplitude_v": point["amplitude_v"],
            "rectifier_ua": 1e6 * point["current_a"],
            "store_ua": 1e6 * current,
            "store_low_ua": 1e6 * min(spread),
            "store_high_ua": 1e6 * max(spread),
            "pce_pct": 100 * current * vstore / available_power(pin),
        })
    return rows


def store_table(pin_dbm, corner, fit=None, steps=80):
    """Store current against VSTORE from rest to the top of the fit, for the wake-up record.
    Below the lowest fitted stage level the current of that level is taken, which is the
    smaller one, so the record's first few nanoseconds are slow rather than fast."""
    fit = load_fit() if fit is None else fit
    params = corner_params(corner, fit)
    match = read_match()
    bottom = params["level_range"][0] * STAGES
    top = params["level_range"][1] * STAGES
    volts = np.linspace(0.0, top, steps + 1)
    currents = np.array([store_current(pin_dbm, max(vstore, bottom), corner, fit, match)[0] for vstore in volts])
    return volts, currents


def crossing(volts, values):
    """First VSTORE at which a tabulated current falls to zero, or None."""
    below = np.nonzero(values <= 0)[0]
    if not below.size:
        return None
    index = below[0]
    if index == 0:
        return float(volts[0])
    return float(np.interp(0.0, [values[index], values[index - 1]], [volts[index], volts[index - 1]]))


def wake_record(pin_dbm, external_f, corner, fit=None, points=41):
    """VSTORE, PGOOD and VOUT from rest, with 120 kohm on VOUT once PGOOD rises."""
    if not math.isfinite(external_f) or external_f < 0:
        raise ModelError(f"external storage capacitor {external_f:g} F must be zero or more")
    fit = load_fit() if fit is None else fit
    params = corner_params(corner, fit)
    rise_v, fall_v = MACRO[corner][:2]
    capacitance = storage_capacitance(external_f)
    period = 1 / params["freq"]
    volts, currents = store_table(pin_dbm, corner, fit)
    record = {"corner": corner, "pin_dbm": pin_dbm, "external_f": external_f, "rise_v": rise_v,
              "fall_v": fall_v, "capacitance_f": capacitance}

    def charging(vstore):
        return float(np.interp(vstore, volts, currents))

    def loaded(vstore):
        return charging(vstore) - vstore / (LOAD_OHM + SWITCH_OHM)

    # switch open, from rest
    if rise_v > volts[-1]:
        raise ModelError(f"the rising threshold {rise_v:g} V lies above the fitted VSTORE range")
    settled = crossing(volts[volts <= rise_v], currents[volts <= rise_v])
    if settled is not None:
        grid = np.linspace(0.0, settled * 0.999, points)
        times = capacitance * np.concatenate([[0.0], np.cumsum(np.diff(grid) / np.array(
            [charging(0.5 * (low + high)) for low, high in zip(grid[:-1], grid[1:])]))])
        record.update(rises=False, settled_v=settled,
                      reason=f"VSTORE settles at {settled:.3f} V, below the rising threshold of {rise_v:.3f} V, "
                             f"where the rectifier's current falls to the macro's own")
        record["trace"] = trace(times, grid, np.zeros(points), np.zeros(points))
        return record
    grid = np.linspace(0.0, rise_v, points)
    middles = 0.5 * (grid[:-1] + grid[1:])
    times = capacitance * np.concatenate([[0.0], np.cumsum(np.diff(grid) / np.array([charging(v) for v in middles]))])
    rise_time = float(times[-1])

    # switch closed into the load
    above = volts >= rise_v
    balance = [loaded(vstore) for vstore in volts]
    if loaded(rise_v) >= 0:
        target = crossing(volts[above], np.array(balance)[above])
        target = volts[-1] if target is None else target
    else:
        below = volts <= rise_v
        target = crossing(volts[below][::-1], -np.array(balance)[below][::-1])
        target = 0.0 if target is None else target

    def step(time, state):
        return [loaded(state[0]) / capacitance]

    def falling(time, state):
        return state[0] - fall_v
    falling.terminal = True

    def near(time, state):
        return abs(state[0] - target) - 1e-3
    near.terminal = True

    slope = abs(loaded(rise_v)) / capacitance
    span = 50 * capacitance * (LOAD_OHM + SWITCH_OHM) + (abs(target - rise_v) / slope if slope else 0.0)
    second = solve_ivp(step, (0.0, span), [rise_v], events=[falling, near], max_step=span / 400,
                       rtol=1e-6, atol=1e-9)
    if not second.success:
        raise ModelError(f"wake-up integration failed: {second.message}")
    closed_times = rise_time + second.t
    closed_volts = second.y[0]
    fell = bool(second.t_events[0].size)
    record.update(rises=True, rise_s=rise_time, rise_cycles=rise_time / period, held=not fell,
                  settled_v=float(closed_volts[-1]),
                  vout_v=float(closed_volts[-1]) * LOAD_OHM / (LOAD_OHM + SWITCH_OHM))
    if fell:
        record["reason"] = (f"PGOOD rises after {rise_time:.4g} s ({rise_time / period:.4g} RF cycles), but 120 kohm "
                            f"drains the store to the falling threshold of {fall_v:.3f} V, so VOUT is not held")
    all_times = np.concatenate([times, closed_times])
    all_volts = np.concatenate([grid, closed_volts])
    pgood = np.concatenate([np.zeros(len(times)), np.ones(len(closed_times))])
    if fell:
        pgood[-1] = 0.0
    record["trace"] = resample(all_times, all_volts, pgood, points)
    return record


def trace(times, volts, pgood, outputs):
    return [{"time_s": float(time), "vstore_v": float(vstore), "pgood": float(good), "vout_v": float(out)}
            for time, vstore, good, out in zip(times, volts, pgood, outputs)]


def resample(times, volts, pgood, points):
    """The record on an even time grid, PGOOD and VOUT taken from the last sample at or before each time."""
    grid = np.linspace(0.0, times[-1], points)
    index = np.clip(np.searchsorted(times, grid, side="right") - 1, 0, len(times) - 1)
    vstore = np.interp(grid, times, volts)
    return trace(grid, vstore, pgood[index], vstore * pgood[index] * LOAD_OHM / (LOAD_OHM + SWITCH_OHM))


#----------------------------------------------------------------------
# stage fit
#----------------------------------------------------------------------

POINT_FIELDS = 11


def read_fit_points(text):
    """Rows "fit_point amplitude level iout" and the sin and cos averages of the drive's
    fundamental and third harmonic and of the output's and input's fundamental."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("fit_point"):
            continue
        rows.append(numbers(line, POINT_FIELDS))
    if not rows:
        raise ModelError("no stage result found")
    return np.array(rows)


def read_fit_ports(text, freq=FREQ):
    """Capacitance of the stage's output and input from "fit_port port probe cos-average"."""
    ports = {}
    for line in text.splitlines():
        if line.startswith("fit_port"):
            words = line.split()
            if len(words) != 4 or words[1] not in ("out", "in"):
                raise ModelError(f"garbled stage result: {line.strip()}")
            probe, average = numbers(" ".join(["fit_port", *words[2:]]), 2)
            if probe <= 0:
                raise ModelError(f"garbled stage result: {line.strip()}")
            ports[words[1]] = -2 * average / (2 * math.pi * freq * probe)
    if set(ports) != {"out", "in"}:
        raise ModelError("the stage fit deck gave no port capacitance of out and in")
    return ports


def numbers(line, count):
    """The count numbers after a line's tag."""
    words = line.split()
    if len(words) != count + 1:
        raise ModelError(f"garbled stage result: {line.strip()}")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise ModelError(f"garbled stage result: {line.strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"stage result is not finite: {line.strip()}")
    return values


def deck_grid(text):
    grid = {}
    for name in ("amplitudes", "levels"):
        found = re.search(rf"(?m)^\s*set {name}\s*=\s*\(([^)]*)\)", text)
        if not found:
            raise ModelError(f"the stage fit deck sets no {name}")
        grid[name] = [float(word) for word in found[1].split()]
    return grid


def law_residual(amplitude, level, current, params):
    """Log error of the one-stage law, relative above FIT_FLOOR_A and absolute below it."""
    model = law_current(amplitude, level, params, stages=1)
    floor = FIT_FLOOR_A
    return np.log((np.maximum(model, -0.9 * floor) + floor) / (np.maximum(current, -0.9 * floor) + floor))


def fit_stage(points, ports, temp_c, freq=FREQ):
    """Saturation current, slope, coupling and stage loss of one stage (N = 1), and its port currents."""
    amplitude, level, current, drive1_sin, drive1_cos, drive3_sin, drive3_cos, out_sin, out_cos, in_sin, in_cos = points.T
    if len(current) < 6:
        raise ModelError(f"only {len(current)} stage results, too few to fit")

    def params_of(vector):
        return {"saturation_a": math.exp(vector[0]), "slope": vector[1], "coupling": vector[2],
                "stage_loss_ohm": vector[3], "temp_c": temp_c}

    def residual(vector):
        return law_residual(amplitude, level, current, params_of(vector))

    best = None
    for start in ([math.log(1e-9), 1.8, 0.9, 1e3], [math.log(1e-11), 1.4, 1.0, 3e3], [math.log(1e-7), 2.4, 0.8, 300]):
        found = least_squares(residual, start, x_scale=[1.0, 0.1, 0.05, 100.0],
                              bounds=([-60, 1.0, 0.3, 0.0], [0, 4.0, 1.2, 1e5]))
        if best is None or found.cost < best.cost:
            best = found
    params = params_of(best.x)
    params["fit_rms_pct"] = 100 * math.sqrt(np.mean(residual(best.x) ** 2))

    # port currents, linear in the conduction charge 4 I and the drive
    conducted = 4 * np.maximum(current, 0.0)
    for name, sin_part, cos_part, sign in (("drive", drive1_sin, drive1_cos, -2.0),
                                           ("third", drive3_sin, drive3_cos, -2.0),
                                           ("port_current", out_sin + in_sin, out_cos + in_cos, 2.0)):
        target = sign * (sin_part + 1j * cos_part)
        weight = 1 / (np.abs(target) + 1e-9)
        design = np.column_stack([conducted, amplitude]).astype(complex) * weight[:, None]
        solution, *_ = np.linalg.lstsq(design, target * weight, rcond=None)
        params[name] = [[float(value.real), float(value.imag)] for value in solution]
    params["drive_cap_f"] = params["drive"][1][1] / (2 * math.pi * freq)
    params["node_cap_f"] = ports["out"] + ports["in"]
    params["freq"] = freq
    params["amplitude_range"] = [float(amplitude.min()), float(amplitude.max())]
    params["level_range"] = [float(level.min()), float(level.max())]
    return params


def fit_saturation(points, temp_c, nominal):
    """Saturation current of a mismatch sample with the corner's other parameters held."""
    amplitude, level, current = points.T[:3]
    if len(current) < 3:
        raise ModelError("too few stage results in the mismatch run")
    params = dict(nominal, temp_c=temp_c)

    def residual(vector):
        params["saturation_a"] = math.exp(vector[0])
        return law_residual(amplitude, level, current, params)

    found = least_squares(residual, [math.log(nominal["saturation_a"])])
    return math.exp(found.x[0])


#----------------------------------------------------------------------
# ngspice runs of the model bench
#----------------------------------------------------------------------

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such vector|unable to open|undefined parameter|failed!")


def compose(deck, header, netlist, folder, name, replace=()):
    """Title line, corner header and cells ahead of a deck's body."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.include\s+\S*spice/", line)]
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    for pattern, value in replace:
        text = re.sub(pattern, value, text)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    failed = FAILURE.search(text)
    if failed:
        raise ModelError(f"ngspice failed on {deck}: {failed[0].strip()}, see {log}")
    if "Transient op finished" in text:
        print(f"note: {deck.name} converged only through ngspice's transient operating point", file=sys.stderr)
    return text


def stage_points(header, netlist, folder, freq=FREQ, mismatch=False):
    """Run the stage fit deck and return its grid results and port capacitances."""
    replace = []
    if mismatch:
        replace = [(r"(?m)^set amplitudes\s*=\s*\([^)]*\)", f"set amplitudes = ( {MISMATCH_AMPLITUDES} )"),
                   (r"(?m)^set levels\s*=\s*\([^)]*\)", f"set levels = ( {MISMATCH_LEVELS} )")]
    deck = compose(FIT_DECK, header, netlist, folder, "stage_fit", replace)
    grid = deck_grid(deck.read_text())
    text = run_ngspice(deck, folder)
    points = read_fit_points(text)
    expected = len(grid["amplitudes"]) * len(grid["levels"])
    if len(points) != expected:
        raise ModelError(f"stage fit deck gave {len(points)} results, not {expected}")
    return points, read_fit_ports(text, freq)


def core_current(header, netlist, folder):
    replace = [(r"(?m)^\.end\s*$", f".param pin={ROW_PIN_DBM:g} vdd={ROW_VSTORE:g}\n.end")]
    deck = compose(CORE_DECK, header, netlist, folder, "core", replace)
    found = re.findall(r"(?m)^iout_ua = (\S+)", run_ngspice(deck, folder))
    if len(found) != 1:
        raise ModelError("the core run printed no single iout_ua")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"the core run printed a garbled iout_ua: {found[0]}") from None
    if not math.isfinite(value):
        raise ModelError(f"the core run printed iout_ua = {found[0]}")
    return 1e-6 * value


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise ModelError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def emit_stage(params):
    emit("stage_is_na", 1e9 * params["saturation_a"])
    emit("stage_slope_n", params["slope"])
    emit("stage_coupling", params["coupling"])
    emit("stage_loss_kohm", 1e-3 * params["stage_loss_ohm"])
    emit("fit_rms_pct", params["fit_rms_pct"])


def bench():
    """The model bench: stage fits, the model at the row point and the extracted core there."""
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    corner, temp_c = environment("CORNER"), float(environment("TEMP"))
    freq = float(os.environ.get("SIGNOFF_FREQ") or FREQ)
    seed = os.environ.get("SIGNOFF_SEED", "")
    result = {"corner": corner, "temp_c": temp_c, "seed": seed or None}

    # mismatch sample, stage alone
    if seed:
        nominal = corner_params(corner)
        points, _ = stage_points(header, netlist, folder, freq, mismatch=True)
        saturation = fit_saturation(points, temp_c, nominal)
        shift = -nominal["slope"] * thermal_voltage(temp_c) * math.log(saturation / nominal["saturation_a"])
        result.update(points=points.tolist(), saturation_a=saturation, threshold_shift_v=shift)
        (folder / "stage_fit.json").write_text(json.dumps(result, indent=1) + "\n")
        emit("stage_is_na", 1e9 * saturation)
        emit("stage_vth_shift_mv", 1e3 * shift)
        return

    # stage fits
    points, ports = stage_points(header, netlist, folder, freq)
    params = fit_stage(points, ports, temp_c, freq)
    result.update(points=points.tolist(), ports=ports, params=params)

    # model and core at the row point
    point = operating_point(ROW_PIN_DBM, ROW_VSTORE, params, read_match())
    core = core_current(header, netlist, folder)
    error = 100 * abs(point["current_a"] - core) / core
    result.update(model=point, core_a=core, error_pct=error)
    (folder / "stage_fit.json").write_text(json.dumps(result, indent=1) + "\n")

    emit_stage(params)
    emit("stage_cin_ff", 1e15 * params["drive_cap_f"])
    emit("stage_node_ff", 1e15 * params["node_cap_f"])
    emit("match_q", inductor_q(read_match(), freq))
    emit("model_vrf_v", point["amplitude_v"])
    emit("model_ripple_mv", 1e3 * point["ripple_v"])
    emit("model_flattening_mv", 1e3 * point["flattening_v"])
    emit("model_iout_ua", 1e6 * point["current_a"])
    emit("core_iout_ua", 1e6 * core)
    emit("error_pct", error)


#----------------------------------------------------------------------
# fit file
#----------------------------------------------------------------------

def fit_file(folders, output=FIT_FILE, command=None):
    """Collect the model bench's stage fits from signoff run folders into the fit file."""
    runs = []
    for folder in folders:
        found = sorted(Path(folder).rglob("stage_fit.json"))
        if not found:
            raise ModelError(f"no model bench result under {folder}")
        for path in found:
            try:
                runs.append(json.loads(path.read_text()))
            except ValueError as error:
                raise ModelError(f"garbled model bench result {path}: {error}") from None

    corners = {}
    if Path(output).exists():
        corners = load_fit(output)["corners"]
    for run in runs:
        if run.get("seed") is None:
            if "params" not in run:
                raise ModelError(f"a nominal model bench result of {run.get('corner')} holds no fit")
            corners[run["corner"]] = dict(run["params"], core_ua=1e6 * run["core_a"],
                                          model_ua=1e6 * run["model"]["current_a"])
    for corner in sorted({run["corner"] for run in runs if run.get("seed") is not None}):
        shifts = [run["threshold_shift_v"] for run in runs if run["corner"] == corner and run.get("seed") is not None]
        if corner not in corners:
            raise ModelError(f"mismatch runs of {corner} without its nominal fit")
        if len(shifts) < 2:
            raise ModelError(f"one mismatch run of {corner} gives no spread")
        corners[corner]["threshold_sigma_v"] = float(np.std(shifts, ddof=1))
        corners[corner]["threshold_samples"] = len(shifts)

    data = {"generated": "written by " + (command or "python -m fanrect.model fit") +
                         " from the model bench runs of signoff sim signoff/fanrect.toml model --corner "
                         "typ,slow,fast --samples 30 in that folder; do not edit by hand",
            "corners": {name: dict(sorted(values.items())) for name, values in sorted(corners.items())}}
    Path(output).write_text(json.dumps(data, indent=1) + "\n")
    return data


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------

TIME_UNITS = ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns"))


def print_wake(record):
    end = record["trace"][-1]["time_s"]
    scale, unit = next(((scale, unit) for scale, unit in TIME_UNITS if end >= 10 * scale), TIME_UNITS[-1])
    print(f"model wake-up record, {record['corner']} corner, {record['pin_dbm']:g} dBm, "
          f"{record['external_f']:g} F external store, {record['capacitance_f']:.4g} F counted with the chip's own")
    print(f"{'time (' + unit + ')':>11} {'VSTORE (V)':>11} {'PGOOD':>6} {'VOUT (V)':>9}")
    for row in record["trace"]:
        print(f"{row['time_s'] / scale:11.4g} {row['vstore_v']:11.4f} {int(row['pgood']):6d} {row['vout_v']:9.4f}")
    if not record["rises"]:
        print(f"model: PGOOD never rises. {record['reason']}.")
    elif record["held"]:
        print(f"model: PGOOD rises at {record['rise_s'] / scale:.4g} {unit} ({record['rise_cycles']:.4g} RF cycles), "
              f"and VOUT is held at {record['vout_v']:.3f} V into 120 kohm.")
    else:
        print(f"model: {record['reason']}. The open switch lets the store charge again, so PGOOD cycles.")


def print_sweep(rows, corner, vstore):
    print(f"model PCE sweep, {corner} corner, VSTORE held at {vstore:g} V")
    print(f"{'Pin (dBm)':>9} {'V_RF (V)':>9} {'I_rect (uA)':>12} {'I_store (uA)':>13} "
          f"{'1 sigma (uA)':>16} {'PCE (%)':>8}")
    for row in rows:
        band = f"{row['store_low_ua']:.2f}..{row['store_high_ua']:.2f}"
        print(f"{row['pin_dbm']:9.1f} {row['amplitude_v']:9.3f} {row['rectifier_ua']:12.3f} "
              f"{row['store_ua']:13.3f} {band:>16} {row['pce_pct']:8.2f}")


def record_main(argv):
    parser = argparse.ArgumentParser(prog="python -m fanrect.model",
                                     description="Model wake-up record and PCE sweep of fanrect.")
    parser.add_argument("--pin", type=float, required=True, help="available power in dBm, -20 to 0")
    parser.add_argument("--cstore", type=float, default=0.0, help="external storage capacitor in F (default 0)")
    parser.add_argument("--corner", default="typ", choices=sorted(MACRO))
    parser.add_argument("--fit", default=str(FIT_FILE), help="fitted parameters (default fanrect/model_fit.json)")
    args = parser.parse_args(argv)
    if not math.isfinite(args.pin) or not math.isfinite(args.cstore):
        parser.error("--pin and --cstore must be finite numbers")
    if args.cstore < 0:
        parser.error("--cstore must not be negative")
    if not PIN_RANGE_DBM[0] <= args.pin <= PIN_RANGE_DBM[1]:
        parser.error(f"--pin {args.pin:g} dBm is outside the fitted {PIN_RANGE_DBM[0]:g} to {PIN_RANGE_DBM[1]:g} dBm")
    fit = load_fit(args.fit)
    print_wake(wake_record(args.pin, args.cstore, args.corner, fit))
    print()
    print_sweep(pce_sweep(args.corner, fit=fit), args.corner, ROW_VSTORE)
    return 0


def fit_main(argv):
    parser = argparse.ArgumentParser(prog="python -m fanrect.model fit",
                                     description="Write the fit file from model bench runs.")
    parser.add_argument("folders", nargs="+", help="signoff --out folders of model bench runs")
    parser.add_argument("--output", default=str(FIT_FILE))
    args = parser.parse_args(argv)
    data = fit_file(args.folders, args.output, "python -m fanrect.model fit " + " ".join(argv))
    for corner, params in sorted(data["corners"].items()):
        print(f"{corner}: I_s {params['saturation_a'] * 1e9:.4g} nA, n {params['slope']:.3f}, "
              f"k {params['coupling']:.3f}, stage loss {params['stage_loss_ohm'] * 1e-3:.3f} kohm, "
              f"threshold sigma {params.get('threshold_sigma_v', float('nan')) * 1e3:.2f} mV")
    return 0


def stage_main(argv):
    parser = argparse.ArgumentParser(prog="python -m fanrect.model stage",
                                     description="Fit one stage from the header and cells of a model bench run.")
    parser.add_argument("run", help="run folder of the model bench (spec/model/CORNER of a signoff --out folder)")
    parser.add_argument("--out", required=True, help="new folder for the stage run")
    parser.add_argument("--temp", type=float, help="temperature in C (default: read from the header)")
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    temp_c = args.temp
    if temp_c is None:
        found = re.search(r"(?m)^\.temp\s+(\S+)", header.read_text())
        if not found:
            raise ModelError(f"{header} sets no temperature")
        temp_c = float(found[1])
    freq = FREQ
    found = re.search(r"(?m)^\.param freq=(\S+)", header.read_text())
    if found:
        freq = float(found[1])
    if "SPICE_USERINIT_DIR" not in os.environ:
        start = next((folder / "spice" for folder in run.parents if (folder / "spice" / ".spiceinit").is_file()), None)
        if start is None:
            raise ModelError("no .spiceinit above the run folder; set SPICE_USERINIT_DIR to the folder holding the kit's")
        os.environ["SPICE_USERINIT_DIR"] = str(start)
        os.environ.setdefault("PDK", "ihp-sg13g2")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=False)
    points, ports = stage_points(header, netlist, folder.resolve(), freq)
    params = fit_stage(points, ports, temp_c, freq)
    (folder / "stage_fit.json").write_text(json.dumps({"run": str(run), "points": points.tolist(),
                                                       "ports": ports, "params": params}, indent=1) + "\n")
    emit_stage(params)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["bench"]:
            bench()
            return 0
        if argv[:1] == ["fit"]:
            return fit_main(argv[1:])
        if argv[:1] == ["stage"]:
            return stage_main(argv[1:])
        return record_main(argv)
    except ModelError as error:
        print(f"fanrect.model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
