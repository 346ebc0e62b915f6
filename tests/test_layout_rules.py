import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure.layout_rules import kit_layer_table

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run(
        [sys.executable, "-m", "measure.layout_rules", *map(str, paths)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"lu_b_violations", "wide_space_violations", "violations"}, result.stdout
    return {name: int(value) for name, value in values.items()}


def places(result):
    return re.findall(r"^(\S+) violation in (\S+) at x (\S+) y (\S+) um$", result.stdout, re.MULTILINE)


def measure(tmp_path, shapes, name="layout.gds"):
    return run(write_gds(tmp_path / name, shapes))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nmos(x1, y1, x2, y2):
    middle = (x1 + x2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (GATPOLY, (middle - 0.065, y1 - 0.2, middle + 0.065, y2 + 0.2))]


def pair(layer, width, space, run_length, other_width=None, vertical=True):
    """A line of the given width and a second line at the given space beside it."""
    other_width = width if other_width is None else other_width
    if vertical:
        return [(layer, (0, 0, width, run_length)), (layer, (width + space, 0, width + space + other_width, run_length))]
    return [(layer, (0, 0, run_length, width)), (layer, (0, width + space, run_length, width + space + other_width))]


# kit layer table

def test_layer_numbers_match_kit_table():
    table = kit_layer_table()
    assert table["Activ.drawing"] == ACTIV
    assert table["pSD.drawing"] == PSD
    assert table["nSD.block"] == NSD_BLOCK
    assert table["NWell.drawing"] == NWELL
    assert table["PWell.block"] == PWELL_BLOCK
    assert table["TopMetal2.drawing"] == TOPMETAL2
    for number, layer in METAL.items():
        assert table[f"Metal{number}.drawing"] == layer


# clean layout

def test_clean_layout_near_every_limit(tmp_path):
    shapes = tie(0, 0)

    # n+ whose far edge is exactly 20 um from the tie, and one 19.9 um away on the diagonal
    shapes += nmos(3, 0, 21, 1)
    shapes += nmos(10, 10, 15.07, 15.07)

    # far p+ in an n-well, n-well tie, and n+ under PWell.block or nSD.block count as neither
    shapes += [(NWELL, (40, 0, 50, 10)), (ACTIV, (42, 2, 44, 4)), (PSD, (41.9, 1.9, 44.1, 4.1))]
    shapes += [(ACTIV, (46, 2, 48, 4))]
    shapes += [(PWELL_BLOCK, (40, 20, 50, 30)), (ACTIV, (42, 22, 44, 24))]
    shapes += [(NSD_BLOCK, (40, 40, 50, 50)), (ACTIV, (42, 42, 44, 44))]

    # wide lines at their limit spaces
    offsets = iter(range(100, 1000, 100))
    for layer, width, space, run_length, other in (
        (METAL[1], 0.31, 0.22, 20, 0.16),
        (METAL[2], 0.40, 0.24, 20, 0.2),
        (METAL[3], 10.01, 0.6, 20, 0.2),
        (TOPMETAL2, 5.01, 5.0, 60, 2.0),
    ):
        dx = next(offsets)
        shapes += [(lay, (b[0] + dx, b[1], b[2] + dx, b[3])) for lay, b in pair(layer, width, space, run_length, other)]

    result = measure(tmp_path, shapes)
    assert figures(result) == {"lu_b_violations": 0, "wide_space_violations": 0, "violations": 0}
    assert places(result) == []


# LU.b

def test_lu_b_one_violation_at_25_um(tmp_path):
    path = tmp_path / "far.gds"
    result = run(write_gds(path, tie(0, 0) + nmos(20, 0, 26, 1)))
    assert figures(result) == {"lu_b_violations": 1, "wide_space_violations": 0, "violations": 1}
    [(rule, file, x, y)] = places(result)
    assert (rule, file) == ("LU.b", str(path))
    assert 21 < float(x) <= 26 and 0 <= float(y) <= 1


@pytest.mark.parametrize("far_edge, count", [(21.0, 0), (21.01, 1)])
def test_lu_b_limit_along_an_axis(tmp_path, far_edge, count):
    result = measure(tmp_path, tie(0, 0) + nmos(3, 0, far_edge, 1))
    assert figures(result)["lu_b_violations"] == count


@pytest.mark.parametrize("corner, count", [(15.07, 0), (15.2, 1)])
def test_lu_b_limit_on_the_diagonal(tmp_path, corner, count):
    # 14.07 um on each axis is 19.9 um away, and 14.2 um is 20.08 um, which a square reach would pass
    result = measure(tmp_path, tie(0, 0) + nmos(10, 10, corner, corner))
    assert figures(result)["lu_b_violations"] == count


def test_lu_b_judges_every_part_of_an_area(tmp_path):
    # a strip that starts 4 um from the tie and ends 25 um from it
    result = measure(tmp_path, tie(0, 0) + nmos(5, 0, 26, 1))
    assert figures(result)["lu_b_violations"] == 1


@pytest.mark.parametrize("first_near", [True, False])
def test_lu_b_takes_the_nearest_tie(tmp_path, first_near):
    near, far = tie(15, 0), tie(-40, 0)
    ties = near + far if first_near else far + near
    result = measure(tmp_path, ties + nmos(0, 0, 6, 1))
    assert figures(result)["lu_b_violations"] == 0

    result = measure(tmp_path, (far + tie(60, 0) if first_near else tie(60, 0) + far) + nmos(0, 0, 6, 1))
    assert figures(result)["lu_b_violations"] == 1


@pytest.mark.parametrize("decoy", ["nwell", "pwell_block", "psd_only"])
def test_lu_b_tie_must_be_p_plus_in_the_p_well(tmp_path, decoy):
    shapes = tie(0, 0) + nmos(25, 0, 30, 1)
    if decoy == "nwell":
        shapes += [(NWELL, (32, -2, 38, 4))] + tie(34, 0)
    elif decoy == "pwell_block":
        shapes += [(PWELL_BLOCK, (32, -2, 38, 4))] + tie(34, 0)
    else:
        shapes += [(PSD, (34, 0, 35, 1))]
    result = measure(tmp_path, shapes)
    assert figures(result)["lu_b_violations"] == 1


def test_lu_b_without_any_tie(tmp_path):
    result = measure(tmp_path, nmos(0, 0, 5, 1) + nmos(100, 0, 105, 1))
    assert figures(result)["lu_b_violations"] == 2


# wide-line spacing

@pytest.mark.parametrize("vertical", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_wide_line_at_0_20(tmp_path, vertical, wide_first):
    shapes = pair(METAL[1], 0.5, 0.2, 5, 0.16, vertical)
    if not wide_first:
        shapes.reverse()
    path = tmp_path / "metal1.gds"
    result = run(write_gds(path, shapes))
    assert figures(result) == {"lu_b_violations": 0, "wide_space_violations": 1, "violations": 1}
    [(rule, file, x, y)] = places(result)
    assert (rule, file) == ("M1.e", str(path))
    across, along = (float(x), float(y)) if vertical else (float(y), float(x))
    assert 0.5 <= across <= 0.7 and 0 <= along <= 5


def test_narrow_line_on_the_left_of_a_wide_one(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.16, 5)), (METAL[1], (0.36, 0, 0.86, 5))]
    result = measure(tmp_path, shapes)
    assert figures(result)["wide_space_violations"] == 1


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_line_at_0_22(tmp_path, number):
    result = measure(tmp_path, pair(METAL[number], 0.5, 0.22, 5, 0.2))
    assert figures(result)["wide_space_violations"] == 1
    assert [place[0] for place in places(result)] == [f"M{number}.e"]


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
def test_ten_micron_pair_at_0_5(tmp_path, number):
    result = measure(tmp_path, pair(METAL[number], 10.5, 0.5, 20))
    assert figures(result)["wide_space_violations"] == 1
    assert [place[0] for place in places(result)] == [f"M{number}.f"]


def test_topmetal2_wide_pair_at_4(tmp_path):
    result = measure(tmp_path, pair(TOPMETAL2, 6, 4, 60))
    assert figures(result) == {"lu_b_violations": 0, "wide_space_violations": 1, "violations": 1}
    assert [place[0] for place in places(result)] == ["TM2.bR"]


@pytest.mark.parametrize(
    "layer, width, space, run_length, other",
    [
        # space at the limit
        (METAL[1], 0.5, 0.22, 5, 0.16),
        (METAL[3], 0.5, 0.24, 5, 0.2),
        (METAL[2], 10.5, 0.6, 20, None),
        (TOPMETAL2, 6, 5, 60, None),
        # width at the limit
        (METAL[1], 0.3, 0.2, 5, 0.16),
        (METAL[4], 0.39, 0.22, 5, 0.2),
        (METAL[1], 10, 0.5, 20, None),
        (TOPMETAL2, 5, 4, 60, None),
        # run at the limit
        (METAL[1], 0.5, 0.2, 1.0, 0.16),
        (METAL[5], 0.5, 0.22, 1.0, 0.2),
        (METAL[3], 10.5, 0.5, 10, None),
        (TOPMETAL2, 6, 4, 50, None),
    ],
)
def test_just_inside_each_limit(tmp_path, layer, width, space, run_length, other):
    result = measure(tmp_path, pair(layer, width, space, run_length, other))
    assert figures(result)["wide_space_violations"] == 0, result.stdout


@pytest.mark.parametrize(
    "layer, width, space, run_length, other",
    [
        (METAL[1], 0.31, 0.21, 5, 0.16),
        (METAL[1], 0.5, 0.2, 1.01, 0.16),
        (METAL[2], 0.4, 0.23, 5, 0.2),
        (METAL[2], 0.5, 0.22, 1.01, 0.2),
        (METAL[4], 10.01, 0.59, 20, None),
        (METAL[4], 10.5, 0.5, 10.01, None),
        (TOPMETAL2, 5.01, 4.99, 60, None),
        (TOPMETAL2, 6, 4, 50.01, None),
    ],
)
def test_just_outside_each_limit(tmp_path, layer, width, space, run_length, other):
    result = measure(tmp_path, pair(layer, width, space, run_length, other))
    assert figures(result)["wide_space_violations"] == 1, result.stdout


def test_run_is_the_overlap_of_offset_lines(tmp_path):
    wide = [(METAL[1], (0, 0, 0.5, 5))]
    result = measure(tmp_path, wide + [(METAL[1], (0.7, 4, 0.86, 9))])
    assert figures(result)["wide_space_violations"] == 0
    result = measure(tmp_path, wide + [(METAL[1], (0.7, 3.9, 0.86, 9))])
    assert figures(result)["wide_space_violations"] == 1


def test_narrow_lines_and_branches_pass(tmp_path):
    shapes = [
        (METAL[1], (0, 0, 0.3, 5)),
        (METAL[1], (0.48, 0, 0.78, 5)),
        (METAL[2], (0, 0, 0.5, 5)),
        (METAL[2], (0.5, 2, 3, 2.2)),
    ]
    result = measure(tmp_path, shapes)
    assert figures(result)["wide_space_violations"] == 0


def test_notch_of_a_wide_line(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.5, 5)), (METAL[1], (0, 5, 0.86, 5.2)), (METAL[1], (0.7, 0, 0.86, 5))]
    result = measure(tmp_path, shapes)
    assert figures(result)["wide_space_violations"] == 1


def test_both_sides_of_a_wide_line(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.16, 5)), (METAL[1], (0.36, 0, 0.86, 5)), (METAL[1], (1.06, 0, 1.22, 5))]
    result = measure(tmp_path, shapes)
    assert figures(result)["wide_space_violations"] == 2


def test_ten_micron_pair_too_close_breaks_both_rules(tmp_path):
    result = measure(tmp_path, pair(METAL[2], 10.5, 0.2, 20))
    assert sorted(place[0] for place in places(result)) == ["M2.e", "M2.f"]
    assert figures(result)["wide_space_violations"] == 2


# several files

def test_counts_add_over_files(tmp_path):
    first = write_gds(tmp_path / "first.gds", tie(0, 0) + nmos(20, 0, 26, 1) + pair(METAL[1], 0.5, 0.2, 5, 0.16))
    second = write_gds(tmp_path / "second.gds", pair(TOPMETAL2, 6, 4, 60))
    result = run(first, second)
    assert figures(result) == {"lu_b_violations": 1, "wide_space_violations": 2, "violations": 3}
    assert sorted((place[0], Path(place[1]).name) for place in places(result)) == [
        ("LU.b", "first.gds"),
        ("M1.e", "first.gds"),
        ("TM2.bR", "second.gds"),
    ]


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("LINE")
    child.shapes(layout.layer(*METAL[1])).insert(db.DBox(0, 0, 0.5, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0.7, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert figures(run(path))["wide_space_violations"] == 1


# files that can't be judged

def assert_fails(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.strip() and "Traceback" not in result.stderr, result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(path))


def test_truncated_file_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", pair(METAL[1], 0.5, 0.2, 5, 0.16))
    path = tmp_path / "truncated.gds"
    path.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    assert_fails(run(path))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(path))


def test_empty_top_cell_fails(tmp_path):
    assert_fails(run(write_gds(tmp_path / "blank.gds", [])))


def test_no_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert_fails(run(path))


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0, 0) + nmos(3, 0, 6, 1))
    assert_fails(run(good, tmp_path / "absent.gds"))


def test_no_arguments_fails():
    assert_fails(run())
