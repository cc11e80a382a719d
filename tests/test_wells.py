#----------------------------------------------------------------------
# test_wells.py  tests of the well junction count
#----------------------------------------------------------------------

import pytest

from fanrect import wells

CELLS = """\
* drawn stage and core, as extracted
.subckt fanrect_stage rf in mid out nw1 nw2 vss
X0 mid rf cap_cmim l=32u w=32u
X1 mid mid in nw1 sg13_lv_pmos w=4u l=0.3u
X2 out out mid nw2 sg13_lv_pmos w=4u l=0.3u
.ends fanrect_stage
.subckt fanrect_rectifier rf vstore mid1 nw1 nw2 nw3 nw4 vss
X0 mid1 mid1 vss nw1 sg13_lv_pmos w=4u l=0.3u
X1 vstore vstore mid1 nw2 sg13_lv_pmos w=4u l=0.3u
X2 mid1 mid1 vss nw3 sg13_lv_pmos w=4u l=0.3u
X3 vstore vstore mid1 nw4 sg13_lv_pmos w=4u l=0.3u
.ends fanrect_rectifier
.subckt fanrect_stage_wells nw1 nw2 vss
xw1 nw1 nw1 vss isolbox w=11.95u l=4.62u
xw2 nw2 nw2 vss isolbox w=11.95u l=4.62u
.ends fanrect_stage_wells
"""

WELLS = """\
.subckt fanrect_wells nw1 nw2 nw3 nw4 vss
x1 nw1 nw2 vss fanrect_stage_wells
x2 nw3 nw4 vss fanrect_stage_wells
.ends fanrect_wells
"""

HARVEST = """\
harvest bench
.include cells.spice
.subckt fanrect rf vstore vss
xrect rf vstore mid1 nw1 nw2 nw3 nw4 vss fanrect_rectifier
{wells}
.ends fanrect
xdut rf vstore 0 fanrect
vhold vstore 0 1.3
.control
run
.endc
.end
"""

STAGE = """\
stage bench
.include cells.spice
xtest rf 0 mid out nwt1 nwt2 0 fanrect_stage
xtwells nwt1 nwt2
+ 0 fanrect_stage_wells   $ continued line
.end
"""

GOOD_WELLS = "xwells nw1 nw2 nw3 nw4 vss fanrect_wells"


def build(folder, harvest_wells=GOOD_WELLS, extra_cells=WELLS, stage=STAGE):
    for bench, deck in (("harvest", HARVEST.format(wells=harvest_wells)), ("stage", stage)):
        run = folder / "spec" / bench / "typ"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(deck)
        (run / "cells.spice").write_text(CELLS + extra_cells)
    return folder


def test_every_well_once(tmp_path, capsys):
    assert wells.main([str(build(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "harvest/typ: 4 wells, each with one junction" in out
    assert "stage/typ: 2 wells, each with one junction" in out


def test_missing_junction(tmp_path, capsys):
    folder = build(tmp_path, harvest_wells="xhalf nw1 nw2 vss fanrect_stage_wells")
    assert wells.main([str(folder)]) == 1
    out = capsys.readouterr().out
    assert "well xdut.nw3 of xdut.xrect (fanrect_rectifier) has no junction" in out
    assert "well xdut.nw4 of xdut.xrect (fanrect_rectifier) has no junction" in out
    assert "xdut.nw1" not in out


def test_doubled_junction(tmp_path, capsys):
    folder = build(tmp_path, harvest_wells=GOOD_WELLS + "\nxagain nw3 nw4 vss fanrect_stage_wells")
    assert wells.main([str(folder)]) == 1
    out = capsys.readouterr().out
    assert "well xdut.nw3 of xdut.xrect (fanrect_rectifier) has 2 junctions" in out
    assert "has no junction" not in out


def test_junction_off_the_wells(tmp_path, capsys):
    stage = STAGE.replace(".end\n", "xstray mid mid 0 isolbox w=1u l=1u\n.end\n")
    assert wells.main([str(build(tmp_path, stage=stage))]) == 1
    assert "junction xstray on (mid, mid, 0) is not one of a drawn well" in capsys.readouterr().out


def test_junction_to_the_wrong_ground(tmp_path, capsys):
    stage = STAGE.replace("+ 0 fanrect_stage_wells", "+ out fanrect_stage_wells")
    assert wells.main([str(build(tmp_path, stage=stage))]) == 1
    out = capsys.readouterr().out
    assert "well nwt1 of xtest (fanrect_stage) has no junction" in out


def test_schematic_stages_inside_the_core(tmp_path, capsys):
    schematic = CELLS.replace(
        ".subckt fanrect_rectifier rf vstore mid1 nw1 nw2 nw3 nw4 vss\n"
        "X0 mid1 mid1 vss nw1 sg13_lv_pmos w=4u l=0.3u\n"
        "X1 vstore vstore mid1 nw2 sg13_lv_pmos w=4u l=0.3u\n"
        "X2 mid1 mid1 vss nw3 sg13_lv_pmos w=4u l=0.3u\n"
        "X3 vstore vstore mid1 nw4 sg13_lv_pmos w=4u l=0.3u\n",
        ".subckt fanrect_rectifier rf vstore mid1 nw1 nw2 nw3 nw4 vss\n"
        "x1 rf vss s1 s1 nw1 nw2 vss fanrect_stage\n"
        "x2 rf s1 mid1 vstore nw3 nw4 vss fanrect_stage\n")
    folder = build(tmp_path)
    (folder / "spec" / "harvest" / "typ" / "cells.spice").write_text(schematic + WELLS)
    assert wells.main([str(folder)]) == 0
    assert "harvest/typ: 4 wells" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    folder = build(tmp_path)
    (folder / "spec" / "stage" / "typ" / "run.sp").unlink()
    assert wells.main([str(folder)]) == 2
    assert "no simulated netlist of bench stage" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    assert wells.main([str(tmp_path / "nothing")]) == 2


def test_garbled_netlist_fails(tmp_path, capsys):
    folder = build(tmp_path)
    cells = folder / "spec" / "harvest" / "typ" / "cells.spice"
    cells.write_text(CELLS.replace(".ends fanrect_rectifier\n", "") + WELLS)
    assert wells.main([str(folder)]) == 2
    assert "inside .subckt fanrect_rectifier" in capsys.readouterr().err


def test_netlist_without_core_fails(tmp_path, capsys):
    folder = build(tmp_path)
    deck = folder / "spec" / "stage" / "typ" / "run.sp"
    deck.write_text("stage bench\nr1 a 0 1k\n.end\n")
    assert wells.main([str(folder)]) == 1
    assert "stage/typ: no drawn cell with wells" in capsys.readouterr().out


def test_unreadable_netlist_fails(tmp_path, capsys):
    folder = build(tmp_path)
    (folder / "spec" / "stage" / "typ" / "run.sp").write_bytes(b"\xff\xfe\x00garbage")
    assert wells.main([str(folder)]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["+ x1 a b c\n", "stage bench\nx1\n", ".ends\n"])
def test_malformed_lines_fail(tmp_path, text, capsys):
    folder = build(tmp_path)
    (folder / "spec" / "stage" / "typ" / "run.sp").write_text(text)
    assert wells.main([str(folder)]) == 2


def test_model_decks_with_absolute_includes(tmp_path, capsys):
    run = tmp_path / "spec" / "model" / "typ"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS + WELLS)
    deck = STAGE.replace(".include cells.spice", f'.include "{run / "cells.spice"}"')
    (run / "stage_fit.sp").write_text(deck)
    (run / "core.sp").write_text(deck.replace("xtwells nwt1 nwt2", "xtwells nwt1 nwt1"))

    assert wells.main([str(tmp_path), "--bench", "model", "--deck", "stage_fit.sp",
                       "--deck", "core.sp"]) == 1
    out = capsys.readouterr().out
    assert "model/typ/stage_fit.sp: 2 wells, each with one junction" in out
    assert "model/typ/core.sp: well" in out
