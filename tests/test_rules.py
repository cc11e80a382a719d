#----------------------------------------------------------------------
# test_rules.py  tests of the latch-up and wide-metal rules script
#----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules_layouts.py"


def check(path, *extra):
    result = subprocess.run([sys.executable, str(RULES), str(path), *extra],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def planted(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    subprocess.run([sys.executable, str(CASES), case, str(path)], check=True, cwd=ROOT)
    return path


#----------------------------------------------------------------------
# planted violations
#----------------------------------------------------------------------

@pytest.mark.parametrize("case, rule, where", [
    ("latchup_far",        "LU.b",   "(0.000, 0.000; 1.000, 1.000)"),
    ("latchup_no_contact", "LU.b",   "(0.000, 0.000; 1.000, 1.000)"),
    ("metal1_close",       "M1.e",   "Metal1 space 0.200 um"),
    ("metal3_close",       "M3.e",   "Metal3 space 0.220 um"),
    ("metal2_wide",        "M2.f",   "Metal2 space 0.500 um"),
    ("topmetal2_close",    "TM2.bR", "TopMetal2 space 4.000 um"),
])
def test_planted_violation_is_reported(tmp_path, case, rule, where):
    code, out, _ = check(planted(tmp_path, case))
    assert code == 1
    found = [line for line in out.splitlines() if line.startswith(rule)]
    assert len(found) == 1, out
    assert where in found[0]
    assert "rules: planted: 1 violations" in out


def test_only_the_far_end_of_a_strip_is_reported(tmp_path):
    code, out, _ = check(planted(tmp_path, "latchup_long"))
    assert code == 1
    line = next(line for line in out.splitlines() if line.startswith("LU.b"))
    left = float(line.split("(")[1].split(",")[0])
    # The tie's far edge is at x = -1, so the strip is covered up to about x = 19
    assert 18.9 < left < 19.1
    assert "30.000" in line


@pytest.mark.parametrize("case", ["latchup_near", "latchup_in_well", "metal1_spaced",
                                  "metal1_short", "metal1_narrow", "metal2_wide_short",
                                  "topmetal2_short"])
def test_legal_neighbour_passes(tmp_path, case):
    code, out, _ = check(planted(tmp_path, case))
    assert code == 0, out
    assert "0 violations" in out


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    code, _, err = check(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in err


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    code, _, err = check(path)
    assert code == 2


def test_missing_cell_fails(tmp_path):
    code, _, err = check(planted(tmp_path, "metal1_close"), "--cell", "fanrect_rectifier")
    assert code == 2
    assert "no cell fanrect_rectifier" in err


#----------------------------------------------------------------------
# drawn core
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set, so the core cannot be drawn"
    folder = tmp_path_factory.mktemp("gds")
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"gds_folder={folder}", "-r", "layout/rectifier.py"],
                   check=True, cwd=ROOT, env=environment, capture_output=True)
    return folder


def test_drawn_core_passes(drawn):
    code, out, _ = check(drawn / "fanrect_rectifier.gds", "--cell", "fanrect_rectifier")
    assert code == 0, out
    assert "rules: fanrect_rectifier: 0 violations" in out


def test_junctions_match_the_drawn_wells(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "fanrect_rectifier.gds"))
    wells = db.Region(layout.cell("fanrect_rectifier").begin_shapes_rec(layout.layer(31, 0))).merged()
    assert wells.count() == 6

    text = (ROOT / "spice" / "fanrect_stage_wells.spice").read_text()
    sizes = re.findall(r"isolbox\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
    assert len(sizes) == 2
    for well in wells.each():
        area = well.area() * layout.dbu ** 2
        perimeter = well.perimeter() * layout.dbu
        assert any(abs(area - float(w) * float(l)) < 1e-3 and abs(perimeter - 2 * (float(w) + float(l))) < 1e-3
                   for w, l in sizes), (area, perimeter)
