"""Kit rule measurements on small layouts"""
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
CASES = ROOT / "tests" / "cases"
LAYERS = json.loads((CASES / "layers.json").read_text())
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")

# Distances are good to about a nanometre, so 10 nm catches any real error
TOLERANCE = 0.01


def build(case, folder, reverse=False):
    """Write a case's rectangles to a GDS file and return its path."""
    cells = json.loads((CASES / f"{case}.json").read_text())["cells"]
    layout = klayout.Layout()
    layout.dbu = 0.001
    for name, rectangles in cells.items():
        cell = layout.create_cell(name)
        if reverse:
            rectangles = list(reversed(rectangles))
        for layer_name, *corners in rectangles:
            index = layout.layer(*LAYERS[layer_name])
            cell.shapes(index).insert(klayout.DBox(*corners))
    path = folder / f"{case}{'_reversed' if reverse else ''}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    print(f"running kit_rules on {Path(path).name} {' '.join(options)}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(done.stdout + done.stderr)
    return done, figures


def measure(case, folder, reverse=False):
    done, figures = run(build(case, folder, reverse))
    assert done.returncode == 0, done.stderr
    return done, figures


# LU.b: (case, violations, farthest N+ point from a tie in um)
LATCHUP = [
    ("lu_pass_15", 0, 15.0),
    ("lu_fail_25", 1, 25.0),
    ("lu_diagonal", 1, 21.2132),
    ("lu_long_strip", 1, 34.0),
    ("lu_excluded", 0, 15.0),
    ("lu_uncontacted", 1, 25.0),
    ("lu_two_regions", 2, 30.0),
]


@pytest.mark.parametrize("case, violations, worst", LATCHUP)
def test_latchup_known_answers(tmp_path, case, violations, worst):
    _, figures = measure(case, tmp_path)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=TOLERANCE)


def test_latchup_without_n_plus_has_nothing_to_judge(tmp_path):
    done, figures = measure("lu_no_n_plus", tmp_path)
    assert "nothing to judge" in done.stdout
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == 0


def test_latchup_without_tie_fails(tmp_path):
    done, figures = run(build("lu_no_tie", tmp_path))
    assert done.returncode != 0
    assert "no substrate tie" in done.stderr
    assert figures["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in figures


# Wide-line spacing: (case, violations, worst margin in um)
SPACING = [
    ("m1_space_025", 0, 0.03),
    ("m1_space_020", 1, -0.02),
    ("m1_one_wide", 1, -0.02),
    ("m3_wide_pair", 1, -0.1),
    ("tm2_space_4", 1, -1.0),
    ("tm2_space_6", 0, 1.0),
    ("m1_two_gaps", 2, -0.07),
]


@pytest.mark.parametrize("case, violations, margin", SPACING)
def test_wide_spacing_known_answers(tmp_path, case, violations, margin):
    _, figures = measure(case, tmp_path)
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_worst_margin_um"] == pytest.approx(margin, abs=0.001)


@pytest.mark.parametrize("case", ["lu_two_regions", "lu_excluded", "m1_two_gaps", "m3_wide_pair"])
def test_worst_is_independent_of_order(tmp_path, case):
    _, forward = measure(case, tmp_path)
    _, backward = measure(case, tmp_path, reverse=True)
    assert forward == backward


def test_short_run_is_not_judged(tmp_path):
    done, figures = measure("m1_short_run", tmp_path)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_worst_margin_um"] == 1000
    assert "no wide-line pair" in done.stdout


def test_layout_without_wide_line_gives_large_margin(tmp_path):
    done, figures = measure("lu_pass_15", tmp_path)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_worst_margin_um"] == 1000


# Inputs that must fail without a zero figure
def assert_fails(done, figures, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert not any(value == 0 for value in figures.values())


def test_missing_file_fails(tmp_path):
    assert_fails(*run(tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout at all" * 20)
    assert_fails(*run(path), "not a readable layout")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(*run(path), "file is empty")


def test_layout_without_shapes_fails(tmp_path):
    done, figures = run(build("empty_cell", tmp_path))
    assert_fails(done, figures, "no shape on Activ")
    assert not figures


def test_layout_without_metal_fails(tmp_path):
    done, figures = run(build("no_metal", tmp_path))
    assert_fails(done, figures, "no shape on Metal1")
    assert not figures


def test_unknown_cell_fails(tmp_path):
    assert_fails(*run(build("lu_pass_15", tmp_path), "--cell", "NOPE"), "no cell named NOPE")


def test_several_top_cells_need_a_name(tmp_path):
    path = build("two_tops", tmp_path)
    assert_fails(*run(path), "2 top cells")
    done, figures = run(path, "--cell", "RIGHT")
    assert done.returncode == 0
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=TOLERANCE)
