"""Rule check tests"""

import pathlib
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "scripts/rule_check.py"

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "TopMetal2": (134, 0), "IND": (27, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def write_layout(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_check(*paths):
    run = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                         capture_output=True, text=True, timeout=60)
    print(run.stdout + run.stderr)
    counts = {rule: int(count) for rule, count in
              re.findall(r"^ +(\S+) +(\d+) violations?", run.stdout, re.M)}
    return run, counts


def expect_violations(path, expected):
    run, counts = run_check(path)
    assert sorted(counts) == sorted(RULES), "a rule is missing from the report"
    wanted = {rule: expected.get(rule, 0) for rule in RULES}
    assert counts == wanted
    assert run.returncode == (1 if any(expected.values()) else 0)
    return run


# Latch-up

def tie(x=0.0, y=0.0):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


@pytest.mark.parametrize("distance, count", [(19.5, 0), (20.5, 1)])
def test_latchup_distance(tmp_path, distance, count):
    print(f"N+ area reaching {distance} um from a substrate tie, expecting {count} LU.b violation")
    shapes = tie() + [("Activ", distance - 1, 0, 1 + distance, 1)]
    expect_violations(write_layout(tmp_path / "lu.gds", shapes), {"LU.b": count})


def test_latchup_flags_the_far_part_of_a_strip(tmp_path):
    print("N+ strip from 10 to 30 um off a tie, expecting one marker centred on its far part")
    shapes = tie() + [("Activ", 11, 0, 31, 1)]
    run = expect_violations(write_layout(tmp_path / "lu.gds", shapes), {"LU.b": 1})
    assert "LU.b    1 violation at (26.000, 0.500)" in run.stdout


def test_latchup_without_any_tie(tmp_path):
    print("N+ area with no tie on the layout")
    shapes = [("Activ", 0, 0, 2, 1)]
    expect_violations(write_layout(tmp_path / "lu.gds", shapes), {"LU.b": 1})


@pytest.mark.parametrize("cover, count", [("NWell", 0), ("PWell.block", 0)])
def test_latchup_ignores_n_plus_outside_pwell(tmp_path, cover, count):
    print(f"N+ area 30 um off a tie inside {cover}, expecting no LU.b violation")
    shapes = tie() + [("Activ", 31, 0, 33, 1), (cover, 30, -1, 34, 2)]
    expect_violations(write_layout(tmp_path / "lu.gds", shapes), {"LU.b": count})


def test_latchup_p_plus_in_nwell_is_no_tie(tmp_path):
    print("N+ area 5 um off a p+ area inside NWell, expecting one LU.b violation")
    shapes = tie() + [("NWell", -2, -2, 3, 3), ("Activ", 6, 0, 8, 1)]
    expect_violations(write_layout(tmp_path / "lu.gds", shapes), {"LU.b": 1})


@pytest.mark.parametrize("inset, count", [(10, 0), (47, 1)])
def test_latchup_inside_a_tie_ring(tmp_path, inset, count):
    print(f"N+ area {inset} um inside a 100 um tie ring, expecting {count} LU.b violation")
    ring = []
    for x1, y1, x2, y2 in [(0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100)]:
        ring += [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]
    device = [("Activ", 2 + inset, 49, 4 + inset, 51)]
    expect_violations(write_layout(tmp_path / "ring.gds", ring + device), {"LU.b": count})


# Wide-line spacing

def two_lines(layer, width, space, run, neighbor, length, vertical=False):
    shapes = [(layer, 0, 0, length, width), (layer, 0, width + space, run, width + space + neighbor)]
    if vertical:
        shapes = [(layer, y1, x1, y2, x2) for layer, x1, y1, x2, y2 in shapes]
    return shapes


# layer, rule, width, space, run, neighbor width, line length, steps of width, space and run
SPACING = [
    ("Metal1", "M1.e", 0.3, 0.22, 1.0, 0.2, 5, 0.01, 0.01, 0.1),
    ("Metal2", "M2.e", 0.39, 0.24, 1.0, 0.2, 5, 0.01, 0.01, 0.1),
    ("Metal4", "M4.e", 0.39, 0.24, 1.0, 0.2, 5, 0.01, 0.01, 0.1),
    ("Metal1", "M1.f", 10.0, 0.6, 10.0, 1.0, 30, 0.1, 0.01, 0.1),
    ("Metal3", "M3.f", 10.0, 0.6, 10.0, 1.0, 30, 0.1, 0.01, 0.1),
    ("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0, 2.0, 60, 0.1, 0.1, 0.5),
]

VARIANTS = [("all beyond", 1, 1, 1, 1), ("narrow", -1, 1, 1, 0),
            ("spaced", 1, -1, 1, 0), ("short run", 1, 1, -1, 0)]


@pytest.mark.parametrize("case", SPACING, ids=[case[1] for case in SPACING])
@pytest.mark.parametrize("variant", VARIANTS, ids=[variant[0] for variant in VARIANTS])
def test_wide_line_spacing(tmp_path, case, variant):
    layer, rule, width, space, run, neighbor, length, width_step, space_step, run_step = case
    name, width_sign, space_sign, run_sign, count = variant
    drawn_width = round(width + width_sign * width_step, 3)
    drawn_space = round(space - space_sign * space_step, 3)
    drawn_run = round(run + run_sign * run_step, 3)
    print(f"{rule} {name}: {layer} line {drawn_width} um wide, space {drawn_space} um, "
          f"run {drawn_run} um, expecting {count} violation")
    shapes = two_lines(layer, drawn_width, drawn_space, drawn_run, neighbor, length)
    expect_violations(write_layout(tmp_path / "lines.gds", shapes), {rule: count})


def test_wide_line_spacing_vertical(tmp_path):
    print("M1.e on vertical lines, expecting one violation")
    shapes = two_lines("Metal1", 0.31, 0.21, 1.1, 0.2, 5, vertical=True)
    expect_violations(write_layout(tmp_path / "lines.gds", shapes), {"M1.e": 1})


def test_two_wide_lines_give_one_marker(tmp_path):
    print("two wide Metal2 lines 0.23 um apart, expecting one marker for the gap")
    shapes = two_lines("Metal2", 0.5, 0.23, 3, 0.5, 3)
    expect_violations(write_layout(tmp_path / "lines.gds", shapes), {"M2.e": 1})


def test_notch_between_wide_arms(tmp_path):
    print("Metal1 U shape with 0.31 um arms 0.21 um apart, expecting one marker in the notch")
    shapes = [("Metal1", 0, 0, 0.31, 2), ("Metal1", 0.52, 0, 0.83, 2), ("Metal1", 0, 0, 0.83, 0.5)]
    run = expect_violations(write_layout(tmp_path / "notch.gds", shapes), {"M1.e": 1})
    assert "M1.e    1 violation at (0.415, 1.250)" in run.stdout


def test_topmetal2_inside_inductor_is_skipped(tmp_path):
    print("TM2.bR case covered by IND, expecting no violation")
    shapes = two_lines("TopMetal2", 5.1, 4.9, 50.5, 2.0, 60) + [("IND", -1, -1, 61, 15)]
    expect_violations(write_layout(tmp_path / "lines.gds", shapes), {})


# Inputs that cannot be checked

def expect_unreadable(path, message):
    run, counts = run_check(path)
    assert run.returncode == 2
    assert message in run.stdout
    assert "rule check FAIL" in run.stdout


def test_missing_file(tmp_path):
    print("missing GDS must fail")
    expect_unreadable(tmp_path / "absent.gds", "no such file")


@pytest.mark.parametrize("header, message", [(b"", "not a GDSII file"),
                                             (b"\x00\x06\x00\x02\x02\x58", "cannot be read")])
def test_garbled_file(tmp_path, header, message):
    print(f"GDS of random bytes after a {len(header)}-byte header must fail")
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(2440).randbytes(4096))
    expect_unreadable(path, message)


def test_truncated_file(tmp_path):
    print("GDS cut short must fail")
    path = write_layout(tmp_path / "cut.gds", tie() + [("Metal1", 0, 0, 5, 1)])
    path.write_bytes(path.read_bytes()[:150])
    expect_unreadable(path, "cannot be read")


def test_no_top_cell(tmp_path):
    print("GDS without any cell must fail")
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    expect_unreadable(path, "no top cell")


def test_empty_top_cell(tmp_path):
    print("GDS whose top cell holds nothing must fail")
    expect_unreadable(write_layout(tmp_path / "empty.gds", []), "holds no shapes")


def test_two_top_cells(tmp_path):
    print("GDS with two top cells must fail")
    path = write_layout(tmp_path / "two.gds", tie(), cells=("top", "stray"))
    expect_unreadable(path, "2 top cells")


def test_one_bad_file_fails_the_run(tmp_path):
    print("a clean GDS checked with a missing one must fail")
    clean = write_layout(tmp_path / "clean.gds", tie())
    run, counts = run_check(clean, tmp_path / "absent.gds")
    assert run.returncode == 2
    assert counts == {rule: 0 for rule in RULES}


def test_no_arguments():
    print("no GDS given must fail")
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
