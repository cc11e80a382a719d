#----------------------------------------------------------------------
# test_measure.py  tests of the waveform measurements
#----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fanrect import measure

CASES = Path(__file__).parent / "cases"
FREQ = 915e6


#----------------------------------------------------------------------
# sine into a resistor
#----------------------------------------------------------------------

@pytest.mark.parametrize("load_ohm", [50.0, 200.0, 12.5])
def test_sine_into_resistor_gives_known_efficiency(load_ohm):
    pin = -10.0
    peak = measure.source_peak(pin)
    time = np.linspace(0.0, 20.0 / FREQ, 20 * 400 + 1)
    current = peak / (measure.SOURCE_OHM + load_ohm) * np.sin(2 * math.pi * FREQ * time)
    voltage = load_ohm * current

    power = measure.average_power(time, voltage, current, 0.0, time[-1])
    expected = 100.0 * 4.0 * load_ohm * measure.SOURCE_OHM / (load_ohm + measure.SOURCE_OHM) ** 2
    assert measure.efficiency_pct(power, pin) == pytest.approx(expected, rel=1e-3)


def test_available_power_and_peak():
    assert measure.available_power(-10.0) == pytest.approx(100e-6)
    assert measure.available_power(0.0) == pytest.approx(1e-3)
    assert measure.source_peak(-10.0) == pytest.approx(math.sqrt(8 * 50 * 100e-6))


def test_window_average_of_a_ramp():
    time = np.linspace(0.0, 1e-6, 1001)
    value = 2.0 * time / 1e-6
    assert measure.average(time, value, 0.5e-6, 1e-6) == pytest.approx(1.5)
    assert measure.span(time, value, 0.5e-6, 1e-6) == pytest.approx(1.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(measure.WaveformError):
        measure.average(time, time, -1e-7, 1e-6)
    with pytest.raises(measure.WaveformError):
        measure.average(time, time, 0.5e-6, 2e-6)


#----------------------------------------------------------------------
# crossings
#----------------------------------------------------------------------

def triangle():
    time = np.linspace(0.0, 2.0, 2001)
    value = np.where(time <= 1.0, time, 2.0 - time)
    return time, value


def test_ramp_crossings_on_both_edges():
    time, value = triangle()
    assert measure.crossings(time, value, 0.3, "rise") == pytest.approx([0.3])
    assert measure.crossings(time, value, 0.3, "fall") == pytest.approx([1.7])


def test_crossing_with_a_moving_level():
    time = np.linspace(0.0, 1.0, 1001)
    supply = 2.0 * time
    signal = np.where(time < 0.6, 0.0, supply)
    rises = measure.crossings(time, signal, 0.5 * supply, "rise")
    assert len(rises) == 1
    assert rises[0] == pytest.approx(0.6, abs=2e-3)


def test_bad_edge_name_is_refused():
    time, value = triangle()
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, "up")


def test_logic_edges_of_a_detector_sweep():
    time, supply = triangle()
    supply = 1.8 * supply
    signal = np.where((time > 1.38 / 1.8) & (time < 2.0 - 1.0 / 1.8), supply, 0.0)
    edges = measure.logic_edges(time, signal, supply, 0.3)
    assert [edge[1] for edge in edges] == ["rise", "fall"]
    assert edges[0][2] == pytest.approx(1.38, abs=0.01)
    assert edges[1][2] == pytest.approx(1.00, abs=0.01)


def test_logic_edges_count_a_signal_high_from_the_start():
    time, supply = triangle()
    signal = supply.copy()
    edges = measure.logic_edges(time, signal, supply, 0.3)
    assert edges[0][1] == "rise"
    assert edges[0][2] == pytest.approx(0.3, abs=0.01)


#----------------------------------------------------------------------
# worst of several
#----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.2, 3.4], [3.4, 1.2]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.4
    assert measure.worst(values, "min") == 1.2


def test_worst_needs_values_and_a_sense():
    with pytest.raises(ValueError):
        measure.worst([], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0], "largest")


#----------------------------------------------------------------------
# waveform files
#----------------------------------------------------------------------

HARVEST = ["i(vhold)", "v(pgood)", "v(xdut.xswitch.gate)", "v(vout)"]


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "empty.dat"])
def test_damaged_file_raises(name):
    with pytest.raises(measure.WaveformError):
        measure.load_waveform(CASES / name, HARVEST)


def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.load_waveform(tmp_path / "absent.dat", HARVEST)


def test_wrong_vectors_raise():
    with pytest.raises(measure.WaveformError):
        measure.load_waveform(CASES / "wrong_vectors.dat", HARVEST)


def test_values_that_are_not_finite_raise():
    with pytest.raises(measure.WaveformError):
        measure.load_waveform(CASES / "nan.dat", ["v(vstore)", "v(pgood)"])
