import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
LU_B_LIMIT = 20.0


def draw(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(tmp_path, shapes):
    return rules.measure(*rules.load(draw(tmp_path / "case.gds", shapes), None))


def violations(found):
    return {name: value for name, value in found.items() if name.endswith("_violations") and value}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def tie(box):
    return [(ACTIV, box), (PSD, (box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1))]


def beside(layer, width, run_length, gap, other_width):
    # A wide line and a second line to its right, overlapping it along run_length
    length = max(run_length, 1.0) + 2.0
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, 1.0, width + gap + other_width, 1.0 + run_length))]


# LU.B

@pytest.mark.parametrize("reach, holds", [(19.0, True), (21.0, False)])
def test_tie_distance(tmp_path, reach, holds):
    # A 1 um N+ strip; its far edge is reach from a tie of the same height
    shapes = [(ACTIV, (0, 0, 1, 4))] + tie((reach, 0, reach + 1, 4))
    found = figures(tmp_path, shapes)
    assert found["lu_b_max_um"] == pytest.approx(reach, abs=0.01)
    assert (found["lu_b_max_um"] <= LU_B_LIMIT) == holds
    assert found["lu_b_nplus_areas"] == 1
    assert found["lu_b_ties"] == 1


def test_tie_distance_is_euclidean(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((13, 9, 14, 10))
    found = figures(tmp_path, shapes)
    assert found["lu_b_max_um"] == pytest.approx(math.hypot(13, 9), abs=0.01)


def test_psd_splits_activ(tmp_path):
    # One Activ strip, its first micrometre under pSD: that part is the tie, the rest N+
    shapes = [(ACTIV, (0, 0, 30, 1)), (PSD, (-0.1, -0.1, 1, 1.1))]
    found = figures(tmp_path, shapes)
    assert found["lu_b_max_um"] == pytest.approx(29.0, abs=0.01)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 4)), (NWELL, (2, -1, 5, 5))] + tie((2.5, 0, 3.5, 4)) + tie((21, 0, 22, 4))
    found = figures(tmp_path, shapes)
    assert found["lu_b_max_um"] == pytest.approx(21.0, abs=0.01)
    assert found["lu_b_ties"] == 1


def test_n_plus_in_nwell_needs_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 4)), (ACTIV, (60, 0, 61, 4)), (NWELL, (59, -1, 62, 5))] + tie((19, 0, 20, 4))
    found = figures(tmp_path, shapes)
    assert found["lu_b_max_um"] == pytest.approx(19.0, abs=0.01)
    assert found["lu_b_nplus_areas"] == 1


def test_tie_in_placed_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tap = layout.create_cell("tap")
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 4))
    for layer, box in tie((0, 0, 1, 4)):
        tap.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(19.0, 0.0)))
    layout.write(str(tmp_path / "case.gds"))
    found = rules.measure(*rules.load(tmp_path / "case.gds", "top"))
    assert found["lu_b_max_um"] == pytest.approx(19.0, abs=0.01)


def test_no_n_plus_area(tmp_path):
    found = figures(tmp_path, beside(METAL[1], 1.0, 3.0, 0.5, 1.0))
    assert found["lu_b_max_um"] == 0
    assert found["lu_b_nplus_areas"] == 0


# METAL1, 0.22 UM BESIDE LINES WIDER THAN 0.3 UM

@pytest.mark.parametrize("width, gap, expected", [
    (0.32, 0.21, {"wide_metal1_violations": 1, "wide_metal_violations": 1}),
    (0.32, 0.23, {}),
    (0.28, 0.21, {}),
    (0.28, 0.23, {}),
])
def test_metal1_gap(tmp_path, width, gap, expected):
    assert violations(figures(tmp_path, beside(METAL[1], width, 3.0, gap, 0.16))) == expected


def test_metal1_short_run(tmp_path):
    # The kit's M1.e wants a run above 1 um; the specification has no run condition for Metal1
    found = figures(tmp_path, beside(METAL[1], 0.32, 0.5, 0.21, 0.16))
    assert violations(found) == {"wide_metal1_violations": 1, "wide_metal_violations": 1}


def test_two_wide_lines(tmp_path):
    found = figures(tmp_path, beside(METAL[1], 1.0, 3.0, 0.21, 1.0))
    assert violations(found) == {"wide_metal1_violations": 1, "wide_metal_violations": 1}


def test_pad_with_narrow_branches(tmp_path):
    shapes = [(METAL[1], (0, 0, 5, 5)), (METAL[1], (2, 5, 2.16, 10)), (METAL[1], (5, 2, 10, 2.16))]
    assert violations(figures(tmp_path, shapes)) == {}


def test_narrow_pair_beside_far_wide_line(tmp_path):
    shapes = beside(METAL[1], 0.16, 3.0, 0.19, 0.16) + [(METAL[1], (10, 0, 11, 5))]
    assert violations(figures(tmp_path, shapes)) == {}


def test_diagonal_corners(tmp_path):
    # Corners 0.16 um apart each way are 0.226 um apart
    shapes = [(METAL[1], (0, 0, 1, 3)), (METAL[1], (1.16, 3.16, 1.32, 6))]
    assert violations(figures(tmp_path, shapes)) == {}
    shapes = [(METAL[1], (0, 0, 1, 3)), (METAL[1], (1.15, 3.15, 1.31, 6))]
    assert figures(tmp_path, shapes)["wide_metal1_violations"] == 1


def test_stepped_edge_is_one_gap(tmp_path):
    shapes = [(METAL[1], (0, 0, 1, 2)), (METAL[1], (0, 2, 1.05, 4)), (METAL[1], (1.2, 0, 1.36, 4))]
    assert figures(tmp_path, shapes)["wide_metal1_violations"] == 1


def test_narrow_line_on_the_left(tmp_path):
    shapes = [(METAL[2], (0, 0, 0.2, 3)), (METAL[2], (0.43, -1, 0.83, 4))]
    assert violations(figures(tmp_path, shapes)) == {"wide_metal2_violations": 1, "wide_metal_violations": 1}


def test_gaps_counted_apart(tmp_path):
    shapes = beside(METAL[1], 1.0, 3.0, 0.21, 0.16) + [(METAL[1], (-0.37, 0, -0.21, 3))]
    assert figures(tmp_path, shapes)["wide_metal1_violations"] == 2


# METAL2 TO METAL5, 0.24 UM BESIDE LINES WIDER THAN 0.39 UM OVER A RUN ABOVE 1 UM

@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_n_gap(tmp_path, level):
    found = figures(tmp_path, beside(METAL[level], 0.40, 3.0, 0.23, 0.20))
    assert violations(found) == {f"wide_metal{level}_violations": 1, "wide_metal_violations": 1}


@pytest.mark.parametrize("width, run_length, count", [
    (0.40, 0.99, 0),
    (0.40, 1.01, 1),
    (0.38, 3.0, 0),
    (0.40, 3.0, 1),
])
def test_metal2_width_and_run(tmp_path, width, run_length, count):
    found = figures(tmp_path, beside(METAL[2], width, run_length, 0.23, 0.20))
    assert found["wide_metal2_violations"] == count
    assert found["wide_metal_violations"] == count


def test_metal2_clear_gap(tmp_path):
    assert violations(figures(tmp_path, beside(METAL[2], 0.40, 3.0, 0.25, 0.20))) == {}


# 0.6 UM WHERE WIDTH AND RUN PASS 10 UM

@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width, run_length, count", [
    (10.02, 10.02, 1),
    (9.98, 12.0, 0),
    (12.0, 9.98, 0),
])
def test_very_wide(tmp_path, level, width, run_length, count):
    found = figures(tmp_path, beside(METAL[level], width, run_length, 0.5, 1.0))
    expected = {f"very_wide_metal{level}_violations": count, "wide_metal_violations": count} if count else {}
    assert violations(found) == expected


def test_very_wide_clear_gap(tmp_path):
    assert violations(figures(tmp_path, beside(METAL[3], 12.0, 12.0, 0.61, 1.0))) == {}


# TOPMETAL2, 5 UM BESIDE LINES WIDER THAN 5 UM OVER A RUN ABOVE 50 UM

@pytest.mark.parametrize("width, run_length, gap, count", [
    (5.02, 50.02, 4.0, 1),
    (4.98, 60.0, 4.0, 0),
    (6.0, 49.98, 4.0, 0),
    (6.0, 60.0, 5.02, 0),
])
def test_topmetal2(tmp_path, width, run_length, gap, count):
    found = figures(tmp_path, beside(TOPMETAL2, width, run_length, gap, 2.0))
    expected = {"wide_topmetal2_violations": 1, "wide_metal_violations": 1} if count else {}
    assert violations(found) == expected


# COMMAND LINE

def test_command_prints_figures(tmp_path):
    path = draw(tmp_path / "case.gds", [(ACTIV, (0, 0, 1, 4))] + tie((19, 0, 20, 4))
                + beside(METAL[1], 0.32, 3.0, 0.21, 0.16), top="core")
    result = run(path, "--top", "core")
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["lu_b_max_um"]) == pytest.approx(19.0, abs=0.01)
    assert found["wide_metal_violations"] == "1"
    assert found["wide_metal1_violations"] == "1"


def failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file(tmp_path):
    failure(run(tmp_path / "absent.gds"), "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    failure(run(path), "empty file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    failure(run(path), "cannot read")


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", beside(METAL[1], 1.0, 3.0, 0.5, 1.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    failure(run(path), "cannot read")


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "case.gds", beside(METAL[1], 1.0, 3.0, 0.5, 1.0), top="core")
    failure(run(path, "--top", "nosuch"), "no cell named nosuch")


def test_nothing_to_measure(tmp_path):
    path = draw(tmp_path / "case.gds", [((63, 0), (0, 0, 1, 1))])
    failure(run(path), "no shapes")


def test_n_plus_without_tie(tmp_path):
    path = draw(tmp_path / "case.gds", [(ACTIV, (0, 0, 1, 4))] + beside(METAL[1], 1.0, 3.0, 0.5, 1.0))
    failure(run(path), "no substrate tie")


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL[1])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "case.gds"))
    with pytest.raises(rules.RuleError, match="several top cells"):
        rules.load(tmp_path / "case.gds", None)
    layout, top = rules.load(tmp_path / "case.gds", "spare")
    assert top.name == "spare"
