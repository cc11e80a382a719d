#----------------------------------------------------------------------
# test_post.py  tests of the bench post scripts
#----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fanrect import post

FREQ = 915e6
CASES = Path(__file__).parent / "cases"


def write(folder, bench, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(folder / f"{bench}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FREQ", str(FREQ))
    monkeypatch.setenv("SIGNOFF_PIN", "-10")
    monkeypatch.setenv("SIGNOFF_VDD", "1.3")
    return tmp_path


#----------------------------------------------------------------------
# harvest
#----------------------------------------------------------------------

def harvest_waveform(vout_move=0.0):
    time = np.linspace(0.0, 300.0 / FREQ, 300 * 60 + 1)
    ripple = 8e-6 * np.sin(2 * math.pi * FREQ * time)
    vout = 1.3 + vout_move * time / time[-1]
    return {
        "time": time,
        "i(vhold)": 12e-6 + ripple,
        "v(pgood)": np.full_like(time, 1.3),
        "v(xdut.xswitch.gate)": np.zeros_like(time),
        "v(vout)": vout,
    }


def test_harvest_current_and_efficiency(bench_env, capsys):
    write(bench_env, "harvest", harvest_waveform())
    assert post.run(["harvest"]) == 0
    found = figures(capsys)
    assert found["iout_ua"] == pytest.approx(12.0, rel=1e-3)
    assert found["pce_pct"] == pytest.approx(100.0 * 12e-6 * 1.3 / 100e-6, rel=1e-3)
    assert found["delivers_1ua"] == 1


def test_harvest_fails_when_vout_moves(bench_env, capsys):
    write(bench_env, "harvest", harvest_waveform(vout_move=0.05))
    assert post.run(["harvest"]) == 1
    assert "not steady" in capsys.readouterr().err


def test_harvest_fails_on_a_short_run(bench_env, capsys):
    shape = harvest_waveform()
    short = {name: values[: len(values) // 2] for name, values in shape.items()}
    write(bench_env, "harvest", short)
    assert post.run(["harvest"]) == 1


def test_harvest_fails_without_its_file(bench_env, capsys):
    assert post.run(["harvest"]) == 1


def test_harvest_fails_without_a_parameter(bench_env, monkeypatch, capsys):
    write(bench_env, "harvest", harvest_waveform())
    monkeypatch.delenv("SIGNOFF_PIN")
    assert post.run(["harvest"]) == 1


#----------------------------------------------------------------------
# pgood and startup
#----------------------------------------------------------------------

def sweep(rise_v, fall_v, false_high_below=None):
    time = np.linspace(0.0, 2.0e-6, 4001)
    vstore = 1.8 * np.where(time <= 1e-6, time / 1e-6, (2e-6 - time) / 1e-6)
    up = time <= 1e-6
    high = np.where(up, vstore >= rise_v, vstore >= fall_v)
    if false_high_below is not None:
        high |= vstore < false_high_below
    return {"time": time, "v(vstore)": vstore, "v(pgood)": np.where(high, vstore, 0.0)}


def test_pgood_thresholds_from_a_clean_sweep(bench_env, capsys):
    write(bench_env, "pgood", sweep(1.38, 1.00))
    assert post.run(["pgood"]) == 0
    found = figures(capsys)
    assert found["rise_v"] == pytest.approx(1.38, abs=2e-3)
    assert found["fall_v"] == pytest.approx(1.00, abs=2e-3)
    assert found["hyst_mv"] == pytest.approx(380.0, abs=4.0)
    assert found["extra_edges"] == 0


def test_pgood_static_reads_its_own_waveform(bench_env, capsys):
    write(bench_env, "pgood_static", sweep(1.45, 1.15))
    assert post.run(["pgood_static"]) == 0
    found = figures(capsys)
    assert found["fall_v"] == pytest.approx(1.15, abs=2e-3)


def test_pgood_counts_a_false_high_at_low_vstore(bench_env, capsys):
    write(bench_env, "pgood", sweep(1.38, 1.00, false_high_below=0.6))
    assert post.run(["pgood"]) == 0
    found = figures(capsys)
    assert found["extra_edges"] == 3
    assert found["rise_v"] == pytest.approx(1.38, abs=2e-3)
    assert found["fall_v"] == pytest.approx(1.00, abs=2e-3)


def test_pgood_that_never_rises_fails(bench_env, capsys):
    write(bench_env, "pgood", sweep(2.5, 2.5))
    assert post.run(["pgood"]) == 1


def test_startup_counts_the_true_rising_edge(bench_env, capsys):
    time = np.linspace(0.0, 3000.0 / FREQ, 30001)
    vstore = 1.8 * time / time[-1]
    high = (vstore >= 1.4) | (vstore < 0.6)
    data = {"time": time, "v(vstore)": vstore, "v(pgood)": np.where(high, vstore, 0.0)}
    write(bench_env, "startup", data)
    assert post.run(["startup"]) == 0
    found = figures(capsys)
    assert found["cycles"] == pytest.approx(3000.0 * 1.4 / 1.8, rel=2e-3)
    assert found["false_edges"] == 2


#----------------------------------------------------------------------
# wake
#----------------------------------------------------------------------

@pytest.mark.parametrize("pgood_cycle, gate_cycle", [(200.0, 320.0), (320.0, 200.0)])
def test_wake_takes_the_later_of_pgood_and_switch(bench_env, capsys, pgood_cycle, gate_cycle):
    time = np.linspace(0.0, 600.0 / FREQ, 36001)
    cycle = time * FREQ
    vstore = np.full_like(time, 1.65)
    data = {
        "time": time,
        "v(vstore)": vstore,
        "v(pgood)": np.where(cycle >= pgood_cycle, 1.65, 0.0),
        "v(xdut.xswitch.gate)": np.where(cycle >= gate_cycle, 0.0, 1.65),
        "v(xdut.xpgood.tap)": 0.9 * (1.0 - np.exp(-cycle / 20.0)),
    }
    write(bench_env, "wake", data)
    assert post.run(["wake"]) == 0
    found = figures(capsys)
    assert found["cycles"] == pytest.approx(320.0, abs=0.1)
    assert found["tap_cycles"] == pytest.approx(20.0 * math.log(20.0), abs=0.2)


#----------------------------------------------------------------------
# main and idle
#----------------------------------------------------------------------

def test_main_end_value_and_slope(bench_env, capsys):
    time = np.linspace(3000.0 / FREQ, 4000.0 / FREQ, 60001)
    vout = 1.31 - 0.05 * np.exp(-(time * FREQ - 3000.0) / 200.0)
    data = {"time": time, "v(vout)": vout, "v(vstore)": vout + 0.004}
    write(bench_env, "main", data)
    assert post.run(["main"]) == 0
    found = figures(capsys)
    assert found["vout_v"] == pytest.approx(1.31 - 0.05 * math.exp(-4.95), abs=1e-4)
    assert found["vstore_v"] == pytest.approx(found["vout_v"] + 0.004, abs=1e-6)
    assert found["slope_mv"] > 0


def test_idle_current_sign(bench_env, capsys):
    time = np.linspace(0.0, 20e-6, 2001)
    write(bench_env, "idle", {"time": time, "i(vhold)": np.full_like(time, -150e-9)})
    assert post.run(["idle"]) == 0
    assert figures(capsys)["istore_na"] == pytest.approx(150.0)


def test_unknown_bench_is_refused(bench_env):
    assert post.run(["nosuchbench"]) == 2


#----------------------------------------------------------------------
# collapse
#----------------------------------------------------------------------

def drain(fall_v, gate_share=1.0, glitch_at=None, high_at_start=True):
    time = np.linspace(0.0, 4e-6, 8001)
    vstore = 1.5 * np.exp(-time / 2.42e-6)
    fell = vstore < fall_v
    vstore = np.where(fell, np.maximum(vstore, fall_v - 0.02), vstore)
    high = ~fell if high_at_start else fell
    if glitch_at is not None:
        high |= (time > glitch_at) & (time < glitch_at + 50e-9)
    gate = np.where(fell, gate_share * vstore, 0.0)
    return {
        "time": time,
        "v(vstore)": vstore,
        "v(pgood)": np.where(high, vstore, 0.0),
        "v(xdut.xswitch.gate)": gate,
        "v(vout)": np.where(fell, 0.0, vstore),
    }


def test_collapse_fall_level_and_open_switch(bench_env, capsys):
    write(bench_env, "collapse", drain(0.95))
    assert post.run(["collapse"]) == 0
    found = figures(capsys)
    assert found["fall_v"] == pytest.approx(0.95, abs=2e-3)
    assert found["extra_edges"] == 0
    assert found["gate_share"] == pytest.approx(1.0, abs=1e-3)


def test_collapse_reads_a_half_open_gate(bench_env, capsys):
    write(bench_env, "collapse", drain(0.95, gate_share=0.5))
    assert post.run(["collapse"]) == 0
    assert figures(capsys)["gate_share"] == pytest.approx(0.5, abs=1e-3)


def test_collapse_takes_the_first_fall_and_counts_a_glitch(bench_env, capsys):
    write(bench_env, "collapse", drain(1.05, glitch_at=3e-6))
    assert post.run(["collapse"]) == 0
    found = figures(capsys)
    assert found["fall_v"] == pytest.approx(1.05, abs=2e-3)
    assert found["extra_edges"] == 2


def test_collapse_fails_when_pgood_starts_low(bench_env, capsys):
    write(bench_env, "collapse", drain(0.95, high_at_start=False))
    assert post.run(["collapse"]) == 1
    assert "not high at the start" in capsys.readouterr().err


def test_collapse_fails_when_pgood_never_falls(bench_env, capsys):
    write(bench_env, "collapse", drain(0.1))
    assert post.run(["collapse"]) == 1


def test_collapse_fails_on_a_garbled_or_missing_file(bench_env, capsys):
    assert post.run(["collapse"]) == 1
    (bench_env / "collapse.dat").write_text(
        (CASES / "garbled.dat").read_text().replace("i(vhold)", "v(vstore)"))
    assert post.run(["collapse"]) == 1
