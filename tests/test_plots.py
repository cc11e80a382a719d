#----------------------------------------------------------------------
# test_plots.py  tests of the datasheet plot inputs
#----------------------------------------------------------------------

import pytest

from fanrect import plots

VALUES = """\
row,where,value,unit,netlist
pce,typ closed=1.0 pin=-12.0 vdd=1.3,14.36,%,schematic
pce,typ closed=1.0 pin=-16.0 vdd=1.3,0.74,%,schematic
pce,slow closed=1.0 pin=-12.0 vdd=1.3,10.9,%,schematic
load,typ closed=1.0 pin=-12.0 vdd=1.3,6.97,uA,schematic
"""


def write(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def test_points_by_corner_and_parameter(tmp_path):
    found = plots.points(write(tmp_path, VALUES), "pce", "pin")
    assert found == {"typ": [(-16.0, 0.74), (-12.0, 14.36)], "slow": [(-12.0, 10.9)]}


def test_missing_results_fail(tmp_path):
    with pytest.raises(plots.RunError, match="no results"):
        plots.points(tmp_path, "pce", "pin")


def test_missing_row_fails(tmp_path):
    with pytest.raises(plots.RunError, match="no values of row stress"):
        plots.points(write(tmp_path, VALUES), "stress", "pin")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(plots.RunError, match="not a number"):
        plots.points(write(tmp_path, VALUES.replace("14.36", "nan?")), "pce", "pin")


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(plots.RunError, match="has no freq"):
        plots.points(write(tmp_path, VALUES), "pce", "freq")


def test_missing_sweep_point_fails(tmp_path):
    found = plots.points(write(tmp_path, VALUES), "pce", "pin")
    with pytest.raises(plots.RunError, match="pce at typ"):
        plots.require(found, (-16, -12, -8), "pce")
