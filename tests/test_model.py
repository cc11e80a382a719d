#----------------------------------------------------------------------
# test_model.py  tests of the rectifier model and its fits
#----------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fanrect import model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
TEMP_C = 25.0


def law_params(saturation=1e-9, slope=1.0, coupling=1.0, loss=0.0):
    return {"saturation_a": saturation, "slope": slope, "coupling": coupling,
            "stage_loss_ohm": loss, "temp_c": TEMP_C}


#----------------------------------------------------------------------
# law against a hand-worked case
#----------------------------------------------------------------------
# I_s = 1 nA, n = 1, k = 1, x = V0 / V_T = 10 and U_L = 2 N V_T ln 2:
#   2.8^11 = 82935.09, A(10) = 2 * 82935.09 / (5.652 * 11) = 2667.92
#   I_L = 1 nA * (2667.92 * 0.5 - 1) = 1332.96 nA

def test_law_matches_hand_worked_case():
    thermal = model.thermal_voltage(TEMP_C)
    assert thermal == pytest.approx(0.025693, rel=1e-4)
    assert model.law_gain(10.0) == pytest.approx(2667.92, rel=1e-5)
    for stages in (1, 3):
        current = model.law_current(10 * thermal, 2 * stages * thermal * math.log(2), law_params(), stages)
        assert float(current) == pytest.approx(1332.96e-9, rel=1e-4)


def test_law_falls_logarithmically_with_load():
    params = law_params(loss=0.0)
    thermal = model.thermal_voltage(TEMP_C)
    low = model.law_voltage(10 * thermal, 1e-6, params, 3)
    high = model.law_voltage(10 * thermal, 1e-5, params, 3)
    assert low - high == pytest.approx(6 * thermal * math.log((1e-5 + 1e-9) / (1e-6 + 1e-9)), rel=1e-9)


def test_stage_loss_solution_satisfies_equation():
    params = law_params(loss=10e3)
    thermal = model.thermal_voltage(TEMP_C)
    amplitude, vstore = 10 * thermal, 6 * thermal * math.log(2)
    current = float(model.law_current(amplitude, vstore, params, 3))
    assert 0 < current < 1332.96e-9
    assert model.law_voltage(amplitude, current, params, 3) == pytest.approx(vstore, abs=1e-9)


#----------------------------------------------------------------------
# fit on a synthetic stage
#----------------------------------------------------------------------

KNOWN = law_params(saturation=5e-9, slope=1.7, coupling=0.85, loss=2e3)
DRIVE = (0.85 + 0.2j, 3e-6 + 3.8e-4j)
THIRD = (-0.4 - 0.3j, -1e-6 - 1e-6j)
PORT = (0.9 + 0.2j, 2e-6 + 2e-4j)


def synthetic_points():
    rows = []
    for amplitude in (0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.1, 1.3):
        for level in (0.05, 0.15, 0.3, 0.45, 0.65):
            current = float(model.law_current(amplitude, level, KNOWN, stages=1))
            conducted = 4 * max(current, 0.0)
            drive = DRIVE[0] * conducted + DRIVE[1] * amplitude
            third = THIRD[0] * conducted + THIRD[1] * amplitude
            port = PORT[0] * conducted + PORT[1] * amplitude
            rows.append([amplitude, level, current, -drive.real / 2, -drive.imag / 2, -third.real / 2,
                         -third.imag / 2, port.real / 4, port.imag / 4, port.real / 4, port.imag / 4])
    return np.array(rows)


def test_fit_recovers_known_parameters():
    params = model.fit_stage(synthetic_points(), {"out": 1.0e-12, "in": 2e-14}, TEMP_C)
    assert params["saturation_a"] == pytest.approx(KNOWN["saturation_a"], rel=0.05)
    assert params["slope"] == pytest.approx(KNOWN["slope"], rel=0.01)
    assert params["coupling"] == pytest.approx(KNOWN["coupling"], rel=0.01)
    assert params["stage_loss_ohm"] == pytest.approx(KNOWN["stage_loss_ohm"], rel=0.05)
    assert complex(*params["drive"][0]) == pytest.approx(DRIVE[0], rel=0.01)
    assert complex(*params["third"][0]) == pytest.approx(THIRD[0], rel=0.01)
    assert complex(*params["port_current"][1]) == pytest.approx(PORT[1], rel=0.01)
    assert params["node_cap_f"] == pytest.approx(1.02e-12)
    assert params["fit_rms_pct"] < 0.1


def test_fit_tells_halved_saturation_current_apart():
    points = synthetic_points()
    halved = dict(KNOWN, saturation_a=KNOWN["saturation_a"] / 2)
    points[:, 2] = [float(model.law_current(a, l, halved, stages=1)) for a, l in points[:, :2]]
    params = model.fit_stage(points, {"out": 1.0e-12, "in": 2e-14}, TEMP_C)
    assert params["saturation_a"] == pytest.approx(halved["saturation_a"], rel=0.05)


#----------------------------------------------------------------------
# missing or garbled stage results
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["stage_fit_garbled.log", "stage_fit_short_row.log", "stage_fit_nan.log"])
def test_garbled_stage_result_fails(case):
    with pytest.raises(model.ModelError):
        model.read_fit_points((CASES / case).read_text())


def test_missing_stage_result_fails():
    with pytest.raises(model.ModelError, match="no stage result"):
        model.read_fit_points("ngspice ran\n")


def test_missing_port_capacitance_fails():
    with pytest.raises(model.ModelError, match="port capacitance"):
        model.read_fit_ports((CASES / "stage_fit_no_port.log").read_text())


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{output}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")


def test_short_stage_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "stage_fit_no_port.log")
    with pytest.raises(model.ModelError, match="results, not 45"):
        model.stage_points(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_failed_stage_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "stage_fit_timestep.log")
    with pytest.raises(model.ModelError, match="Timestep too small"):
        model.stage_points(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_crashed_stage_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "stage_fit_no_port.log", code=1)
    with pytest.raises(model.ModelError, match="exited with 1"):
        model.stage_points(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_fit_file_refuses_garbled_result(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "stage_fit.json").write_text('{"corner": "typ", "params": ')
    with pytest.raises(model.ModelError, match="garbled"):
        model.fit_file([tmp_path], tmp_path / "fit.json")
    with pytest.raises(model.ModelError, match="no model bench result"):
        model.fit_file([tmp_path / "run" / "none"], tmp_path / "fit.json")


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------

def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "fanrect.model", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("arguments", [
    [],
    ["--pin", "abc"],
    ["--pin", "5"],
    ["--pin", "-30"],
    ["--pin", "nan"],
    ["--pin", "-12", "--cstore", "-1e-6"],
    ["--pin", "-12", "--cstore", "1u"],
    ["--pin", "-12", "--corner", "worst"],
    ["--pin", "-12", "--fit", "tests/cases/none.json"],
])
def test_bad_command_line_exits_nonzero(arguments):
    done = run_model(*arguments)
    assert done.returncode != 0
    assert done.stderr.strip()


def test_command_line_prints_model_record_and_sweep():
    done = run_model("--pin", "-12", "--cstore", "1e-6")
    assert done.returncode == 0, done.stderr
    assert "model wake-up record" in done.stdout
    assert "model PCE sweep" in done.stdout
    sweep = done.stdout.split("model PCE sweep")[1].splitlines()[2:]
    assert [float(line.split()[0]) for line in sweep] == list(np.arange(-20.0, 0.5, 2.0))


def test_fit_file_names_its_generator():
    data = json.loads((ROOT / "fanrect" / "model_fit.json").read_text())
    assert data["generated"].startswith("written by python -m fanrect.model fit")
    assert set(data["corners"]) == {"typ", "slow", "fast"}
