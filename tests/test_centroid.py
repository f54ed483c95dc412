"""Common-centroid check of the mirror array in the GDS."""

import importlib.util
import json
import random
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

DESIGN = ROOT / "design/cp_filter.json"
BUILT = ROOT / "build/gds/cap_multiplier.gds"
OFFSET = re.compile(r"offset of MN1 from MN0 is x ([-+]\d+\.\d+), y ([-+]\d+\.\d+) pitch")
ORDER = re.compile(r"drain nets in the order found: \S+ with (\d+) units?")

spec = importlib.util.spec_from_file_location("centroid_draw", CASES / "centroid/draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


def drawn(design, path, rows, **options):
    """Draw rows into path with the design point's unit size."""
    unit = design["devices"]["MN"]
    print(f"drawing {path.name}", *rows, sep="\n    ", flush=True)
    draw.draw_array(path, rows, width=unit["w"], length=unit["l"], fingers=unit["nf"], **options)
    return path


def check(gds, *options, design=DESIGN):
    """Run the check from the project root and return the finished process."""
    command = [sys.executable, "checks/centroid.py", str(gds), "--design", str(design), *map(str, options)]
    print(f"running {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    assert "Traceback" not in done.stderr
    return done


def offset(done):
    found = OFFSET.search(done.stdout)
    assert found, "the check printed no offset"
    return float(found.group(1)), float(found.group(2))


def verdict(done):
    lines = [line for line in done.stdout.splitlines() if line.startswith(("centroid: PASS", "centroid: FAIL"))]
    assert len(lines) == 1, "the check printed no single verdict line"
    return lines[0]


def swapped(rows, first, second):
    """Rows with the symbols at two (row, column) positions exchanged."""
    grid = [list(text) for text in rows]
    (r1, c1), (r2, c2) = first, second
    grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    return ["".join(row) for row in grid]


def centroid_offset(rows, sense, mirror):
    """Hand offset of the mirror symbol's centroid from the sense symbol, in pitches, y up."""
    def places(symbol):
        return [(c, -r) for r, text in enumerate(rows) for c, s in enumerate(text) if s == symbol]
    (x0, y0), = places(sense)
    units = places(mirror)
    return sum(x for x, _ in units) / len(units) - x0, sum(y for _, y in units) / len(units) - y0


def test_design_pattern_passes_with_zero_offset(design, tmp_path):
    done = check(drawn(design, tmp_path / "design.gds", design["pattern"]))
    assert done.returncode == 0
    assert offset(done) == (0.0, 0.0)
    assert verdict(done).startswith("centroid: PASS")
    for text in design["pattern"]:
        assert f"    {text}\n" in done.stdout


def test_unit_moved_by_one_column_fails(design, tmp_path):
    rows = design["pattern"]

    # Find a mirror unit beside an inner dummy
    inner = range(1, len(rows[0]) - 1)
    move = next(((r, c), (r, c + step))
                for r in range(1, len(rows) - 1) for c in inner for step in (1, -1)
                if rows[r][c] == "1" and c + step in inner and rows[r][c + step] == "D")
    moved = swapped(rows, *move)
    expected = centroid_offset(moved, "0", "1")
    print(f"moving the unit at row, column {move[0]} to {move[1]}, hand offset {expected[0]:+.4f}, {expected[1]:+.4f}")
    assert expected == (pytest.approx((move[1][1] - move[0][1]) / design["ratio"]), 0.0)

    path = drawn(design, tmp_path / "moved.gds", moved)
    done = check(path)
    assert done.returncode == 1
    assert offset(done) == (pytest.approx(expected[0], abs=1e-3), pytest.approx(expected[1], abs=1e-3))
    assert "centroid offset in x" in verdict(done)

    # Widen the bound past one move
    assert check(path, "--bound", 0.06).returncode == 0


def test_array_without_dummy_ring_fails(design, tmp_path):
    rows = [text[1:-1] for text in design["pattern"][1:-1]]
    done = check(drawn(design, tmp_path / "ringless.gds", rows))
    assert done.returncode == 1
    assert "outer ring lacks a dummy" in verdict(done)


def test_empty_position_inside_the_ring_fails(design, tmp_path):
    rows = list(design["pattern"])
    r, c = next((r, c) for r, text in enumerate(rows[1:-1], 1)
                for c in range(1, len(text) - 1) if text[c] == "D")
    rows[r] = rows[r][:c] + "." + rows[r][c + 1:]
    done = check(drawn(design, tmp_path / "hole.gds", rows))
    assert done.returncode == 1
    assert f"no unit stands at 1 grid position inside the ring (row, column from top left {r} {c})" in verdict(done)


@pytest.mark.parametrize("first", ["0", "1"])
def test_groups_found_in_either_order_pass(design, tmp_path, first):
    done = check(drawn(design, tmp_path / f"first{first}.gds", design["pattern"], first=first))
    found = ORDER.search(done.stdout)
    assert found, "the check printed no drain groups"
    assert int(found.group(1)) == (1 if first == "0" else design["ratio"])
    assert done.returncode == 0
    assert offset(done) == (0.0, 0.0)


def test_swapped_counts_with_lone_unit_off_centre_fail(design, tmp_path):
    rows = [text.translate(str.maketrans("01", "10")) for text in design["pattern"]]

    # Move the lone unit off the centre
    centre = next((r, c) for r, text in enumerate(rows) for c, s in enumerate(text) if s == "1")
    neighbour = next((centre[0] + dr, centre[1] + dc) for dr, dc in ((0, -1), (0, 1), (-1, 0), (1, 0))
                     if rows[centre[0] + dr][centre[1] + dc] == "0")
    moved = swapped(rows, centre, neighbour)
    expected = centroid_offset(moved, "1", "0")
    print(f"lone unit at row, column {neighbour}, hand offset {expected[0]:+.4f}, {expected[1]:+.4f}")
    assert max(map(abs, expected)) > 0.02

    done = check(drawn(design, tmp_path / "swapped.gds", moved))
    assert done.returncode == 1
    assert offset(done) == (pytest.approx(expected[0], abs=1e-3), pytest.approx(expected[1], abs=1e-3))
    assert "centroid offset" in verdict(done)


def test_mirror_count_other_than_ratio_fails(design, tmp_path):
    rows = list(design["pattern"])
    r = next(r for r, text in enumerate(rows) if "1" in text)
    rows[r] = rows[r].replace("1", "D", 1)
    done = check(drawn(design, tmp_path / "short.gds", rows))
    assert done.returncode == 1
    assert f"hold 1 and {design['ratio'] - 1} units, not 1 and M = {design['ratio']}" in verdict(done)


def test_missing_gds_is_unreadable(tmp_path):
    path = tmp_path / "absent.gds"
    done = check(path)
    assert done.returncode == 2
    assert f"{path}: GDS file not found" in done.stdout


def test_garbled_gds_is_unreadable(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    done = check(path)
    assert done.returncode == 2
    assert f"{path}: not a GDS file" in done.stdout


def test_cut_gds_is_unreadable(design, tmp_path):
    whole = drawn(design, tmp_path / "whole.gds", design["pattern"]).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    done = check(path)
    assert done.returncode == 2
    assert f"{path}: GDS file cannot be read" in done.stdout


def test_gds_without_the_cell_is_unreadable(design, tmp_path):
    path = drawn(design, tmp_path / "other.gds", design["pattern"], cell_name="other_cell")
    done = check(path)
    assert done.returncode == 2
    assert f"{path}: GDS holds no cell cap_multiplier" in done.stdout


@pytest.mark.parametrize("text, problem", [
    (None, "design point not found"),
    ("{ not json", "not a JSON design point"),
    ('{"ratio": 19, "devices": {"MN": {"w": 20.0, "nf": 4}}}', "design point lacks key devices.MN.l"),
    ('{"devices": {"MN": {"w": 20.0, "l": 0.5, "nf": 4}}}', "design point lacks key ratio"),
])
def test_bad_design_point_is_unreadable(design, tmp_path, text, problem):
    gds = drawn(design, tmp_path / "design.gds", design["pattern"])
    path = tmp_path / "point.json"
    if text is not None:
        path.write_text(text)
    done = check(gds, design=path)
    assert done.returncode == 2
    assert f"{path}: {problem}" in done.stdout


def test_built_gds_passes():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run 'make gds' first")
    done = check(BUILT)
    assert done.returncode == 0
    assert offset(done) == (0.0, 0.0)
    assert verdict(done).startswith("centroid: PASS")
