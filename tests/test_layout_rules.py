# Layout rule check tests
#
# Every layout here is drawn by the tests into a pytest temporary folder.

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import check_lub  # noqa: E402
import check_wide_space  # noqa: E402
from measure import figures  # noqa: E402

# SG13G2 layers, written out again so that a wrong number in a script is caught
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
IND = (27, 0)
TOPMETAL2 = (134, 0)

NONE_FOUND = 1e3


def draw(path, shapes, cells=("slice",)):
    """Write a GDS file whose cells each hold the boxes (in um) listed per layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_check(script, *args):
    print(f"running {script} {' '.join(map(str, args))}")
    return subprocess.run([sys.executable, str(ROOT / "layout" / script), *map(str, args)],
                          capture_output=True, text=True)


def tie_and_strip(x, y, distance):
    """A 2 um substrate tie and a 1 um N+ strip whose far edge lies distance um from it."""
    tie = (x, y, x + 2, y + 10)
    strip = (x + 2 + distance - 1, y, x + 2 + distance, y + 10)
    return tie, strip


def lub_layout(path, pairs):
    activ, psd = [], []
    for tie, strip in pairs:
        activ += [tie, strip]
        psd.append(tie)
    return draw(path, {ACTIV: activ, PSD: psd})


# LU.b

@pytest.mark.parametrize("distance, violations", [(15, 0), (25, 1), (20, 0), (20.01, 1)])
def test_lub_strip_distance(tmp_path, distance, violations):
    gds = lub_layout(tmp_path / "strip.gds", [tie_and_strip(0, 0, distance)])
    assert check_lub.check_lub(gds) == (violations, pytest.approx(distance, abs=0.002))


def test_lub_long_area_fails_at_far_end(tmp_path):
    # Draw a 30 um strip starting 1 um from the tie
    gds = draw(tmp_path / "long.gds", {ACTIV: [(0, 0, 2, 2), (3, 0, 33, 2)], PSD: [(0, 0, 2, 2)]})
    assert check_lub.check_lub(gds) == (1, pytest.approx(31, abs=0.002))


@pytest.mark.parametrize("distances, violations, worst", [((12, 18), 0, 18), ((26, 22), 2, 26)])
@pytest.mark.parametrize("reverse", [False, True])
def test_lub_worst_in_both_orders(tmp_path, distances, violations, worst, reverse):
    if reverse:
        distances = distances[::-1]
    pairs = [tie_and_strip(0, 100 * index, distance) for index, distance in enumerate(distances)]
    gds = lub_layout(tmp_path / "two.gds", pairs)
    assert check_lub.check_lub(gds) == (violations, pytest.approx(worst, abs=0.002))


def test_lub_nwell_decides_area_and_tie(tmp_path):
    # P+ in NWell 4 um from the strip is no tie, N+ in a far NWell is no area
    tie, strip = tie_and_strip(0, 0, 25)
    gds = draw(tmp_path / "wells.gds", {
        ACTIV: [tie, strip, (20, 0, 22, 10), (200, 0, 202, 10)],
        PSD: [tie, (20, 0, 22, 10)],
        NWELL: [(19, -1, 23, 11), (199, -1, 203, 11)],
    })
    assert check_lub.check_lub(gds) == (1, pytest.approx(25, abs=0.002))


def test_lub_without_any_tie(tmp_path):
    gds = draw(tmp_path / "no_tie.gds", {ACTIV: [(0, 0, 2, 10), (10, 0, 12, 10)], PSD: [(10, 0, 12, 10)],
                                         NWELL: [(9, -1, 13, 11)]})
    assert check_lub.check_lub(gds) == (1, NONE_FOUND)


def test_lub_script_output(tmp_path):
    clean = lub_layout(tmp_path / "clean.gds", [tie_and_strip(0, 0, 15)])
    result = run_check("check_lub.py", clean)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lub_violations": 0, "lub_worst_um": 15}

    failing = lub_layout(tmp_path / "failing.gds", [tie_and_strip(0, 0, 25)])
    result = run_check("check_lub.py", failing, "--cell", "slice")
    assert result.returncode == 1, result.stderr
    assert figures(result.stdout) == {"lub_violations": 1, "lub_worst_um": 25}


# Wide metal spacing

def wide_line_with_neighbour(path, layer, width, gap, run, neighbour_width=0.2, length=10):
    """A wide line from x = 0 and a neighbour gap um to its right over run um."""
    return draw(path, {layer: [(0, 0, width, length),
                               (width + gap, 1, width + gap + neighbour_width, 1 + run)]})


@pytest.mark.parametrize("gap, run, violations, space", [
    (0.23, 2.0, 1, 0.23),
    (0.25, 2.0, 0, 0.25),
    (0.23, 0.8, 0, NONE_FOUND),
    (0.23, 1.0, 0, NONE_FOUND),
    (0.23, 1.01, 1, 0.23),
])
def test_metal2_space_and_run(tmp_path, gap, run, violations, space):
    gds = wide_line_with_neighbour(tmp_path / "m2.gds", METAL2, 1.0, gap, run)
    count, found = check_wide_space.check_wide_space(gds)
    assert count == violations
    assert found["metal2"] == pytest.approx(space)


@pytest.mark.parametrize("name, layer", [("metal2", METAL2), ("metal3", METAL3), ("metal4", METAL4),
                                         ("metal5", METAL5)])
def test_every_lower_metal(tmp_path, name, layer):
    gds = wide_line_with_neighbour(tmp_path / "mn.gds", layer, 1.0, 0.23, 2)
    count, found = check_wide_space.check_wide_space(gds)
    assert count == 1
    assert found[name] == pytest.approx(0.23)


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, width, violations):
    gds = wide_line_with_neighbour(tmp_path / "m2.gds", METAL2, width, 0.23, 5)
    assert check_wide_space.check_wide_space(gds)[0] == violations


@pytest.mark.parametrize("width, gap, run, violations, space", [
    (0.2, 0.21, 2.0, 0, NONE_FOUND),
    (0.3, 0.21, 2.0, 0, NONE_FOUND),
    (0.31, 0.21, 2.0, 1, 0.21),
    (0.5, 0.22, 2.0, 0, 0.22),
    (0.5, 0.21, 0.8, 0, NONE_FOUND),
])
def test_metal1_wide_line(tmp_path, width, gap, run, violations, space):
    gds = wide_line_with_neighbour(tmp_path / "m1.gds", METAL1, width, gap, run)
    count, found = check_wide_space.check_wide_space(gds)
    assert count == violations
    assert found["metal1"] == pytest.approx(space)


@pytest.mark.parametrize("gap, run, violations", [(0.5, 20, 1), (0.6, 20, 0), (0.5, 8, 0), (0.5, 10, 0)])
def test_metal4_very_wide_lines(tmp_path, gap, run, violations):
    gds = wide_line_with_neighbour(tmp_path / "m4.gds", METAL4, 12, gap, run, neighbour_width=12, length=30)
    count, found = check_wide_space.check_wide_space(gds)
    assert count == violations
    assert found["metal4"] == pytest.approx(gap)


@pytest.mark.parametrize("width, gap, run, violations", [
    (6, 4.5, 60, 1),
    (6, 5.0, 60, 0),
    (6, 4.5, 40, 0),
    (5, 4.5, 60, 0),
])
def test_topmetal2_wide_line(tmp_path, width, gap, run, violations):
    gds = wide_line_with_neighbour(tmp_path / "tm2.gds", TOPMETAL2, width, gap, run, neighbour_width=2, length=70)
    assert check_wide_space.check_wide_space(gds)[0] == violations


def test_topmetal2_inductor_exempt(tmp_path):
    gds = draw(tmp_path / "ind.gds", {TOPMETAL2: [(0, 0, 6, 70), (10.5, 1, 12.5, 61)], IND: [(-1, -1, 7, 71)]})
    assert check_wide_space.check_wide_space(gds)[0] == 0


def test_two_wide_lines_count_once(tmp_path):
    gds = wide_line_with_neighbour(tmp_path / "m3.gds", METAL3, 1.0, 0.23, 5, neighbour_width=1.0)
    count, found = check_wide_space.check_wide_space(gds)
    assert count == 1
    assert found["metal3"] == pytest.approx(0.23)


@pytest.mark.parametrize("left, right", [(0.30, 0.26), (0.26, 0.30)])
def test_smallest_space_in_both_orders(tmp_path, left, right):
    gds = draw(tmp_path / "m3.gds", {METAL3: [
        (0, 0, 1, 10),
        (-left - 0.2, 1, -left, 4),
        (1 + right, 1, 1 + right + 0.2, 4),
    ]})
    count, found = check_wide_space.check_wide_space(gds)
    assert count == 0
    assert found["metal3"] == pytest.approx(0.26)
    assert found["metal2"] == NONE_FOUND


def test_wide_space_script_output(tmp_path):
    clean = wide_line_with_neighbour(tmp_path / "clean.gds", METAL2, 1.0, 0.25, 2)
    result = run_check("check_wide_space.py", clean)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "wide_space_violations": 0,
        "metal1_wide_space_um": NONE_FOUND,
        "metal2_wide_space_um": 0.25,
        "metal3_wide_space_um": NONE_FOUND,
        "metal4_wide_space_um": NONE_FOUND,
        "metal5_wide_space_um": NONE_FOUND,
        "topmetal2_wide_space_um": NONE_FOUND,
    }

    failing = wide_line_with_neighbour(tmp_path / "failing.gds", METAL2, 1.0, 0.23, 2)
    result = run_check("check_wide_space.py", failing)
    assert result.returncode == 1, result.stderr
    assert figures(result.stdout)["wide_space_violations"] == 1
    assert figures(result.stdout)["metal2_wide_space_um"] == pytest.approx(0.23)


# Inputs that cannot be judged

def bad_inputs(tmp_path, layer):
    """Return the argument lists of inputs that the check must refuse."""
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    wrong_layer = draw(tmp_path / "wrong_layer.gds", {layer: [(0, 0, 10, 10)]})
    two_tops = draw(tmp_path / "two_tops.gds", {ACTIV: [(0, 0, 2, 2)], PSD: [(0, 0, 2, 2)],
                                                METAL1: [(0, 0, 2, 2)]}, cells=("slice", "spare"))
    return {
        "missing": [str(tmp_path / "missing.gds")],
        "garbled": [str(garbled)],
        "wrong_layer": [str(wrong_layer)],
        "no_such_cell": [str(two_tops), "--cell", "nocell"],
        "two_tops": [str(two_tops)],
    }


CASES = ["missing", "garbled", "wrong_layer", "no_such_cell", "two_tops"]


@pytest.mark.parametrize("case", CASES)
def test_lub_refuses_input(tmp_path, capsys, case):
    argv = bad_inputs(tmp_path, METAL1)[case]
    assert check_lub.main(argv) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "error" in output.err


def test_lub_refuses_layout_without_psd(tmp_path, capsys):
    gds = draw(tmp_path / "no_psd.gds", {ACTIV: [(0, 0, 2, 10)]})
    assert check_lub.main([str(gds)]) != 0
    assert "pSD" in capsys.readouterr().err


@pytest.mark.parametrize("case", CASES)
def test_wide_space_refuses_input(tmp_path, capsys, case):
    argv = bad_inputs(tmp_path, ACTIV)[case]
    assert check_wide_space.main(argv) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "error" in output.err
