"""Arrays rule: full grid, dummies, header, centroids and unit labels"""

import os
import shutil
import subprocess
from collections import defaultdict

import pytest

from conftest import CASES, KITS, ROOT, SPEC, run_roic
from roic import kits
from roic.kits import sky130
from roic.rules.arrays import CheckError, check, check_gds, unit_labels, unit_problems
from roic.rules.gds import read
from sketch import Sketch

GRID = sky130.GRID
FAULTS = ROOT / "tests" / "faults"


def centroids(labels):
    points = defaultdict(list)
    for name, x, y in labels:
        if name != "dummy":
            points[name].append((x, y))
    return {name: (sum(x for x, _ in p) / len(p), sum(y for _, y in p) / len(p)) for name, p in points.items()}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["diff_pair", "current_mirror"])
def test_centroids_equal_and_dummies_all_round(builds, kit, cell):
    module = kits.load(kit)
    gds = builds(kit) / "gds" / f"{cell}.gds"
    print(f"reading unit labels of {gds}")
    labels = unit_labels(gds, module.UNIT_TEXT)[cell]
    found = centroids(labels)
    assert len(found) >= 2
    first = next(iter(found.values()))
    for name, centre in found.items():
        print(f"  {name}: centroid {centre}")
        assert centre == pytest.approx(first, abs=module.GRID)
    assert check_gds(gds, module, cells=[cell]) == {cell: []}


def test_missing_dummy_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    print("applying tests/faults/missing_dummy.patch to a copy of the sources")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "missing_dummy.patch")], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = run_roic("build", "--kit", "sky130A", "--spec", SPEC, "--split", 2, "--out", tmp_path / "build", env=env)
    assert result.returncode == 0, result.stderr
    results = check_gds(tmp_path / "build" / "sky130A" / "n2" / "gds" / "diff_pair.gds", sky130)
    print(f"  rule says {results}")
    assert any("has no dummy at its left end" in problem for problem in results["diff_pair"])
    assert any("missing position" in problem for problem in results["diff_pair"])


@pytest.mark.parametrize("kit", KITS)
def test_missing_mim_dummy_case_fails(tmp_path, kit):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    print("applying tests/cases/missing_mim_dummy.patch to a copy of the sources")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "missing_mim_dummy.patch")], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = run_roic("build", "--kit", kit, "--spec", SPEC, "--split", 2, "--out", tmp_path / "build", env=env)
    assert result.returncode == 0, result.stderr
    results = check_gds(tmp_path / "build" / kit / "n2" / "gds" / "cint_n2.gds", kits.load(kit))
    print(f"  rule says {results}")
    assert any("missing position" in problem for problem in results["cint_n2"])
    assert any("has no dummy at its left end" in problem for problem in results["cint_n2"])


# Label sets
def square(offset_a=(0, 0), offset_b=(0, 0)):
    """Three devices in a 2 x 3 core with a dummy ring; offsets move one unit of A and of B."""
    labels = [("dummy", x, y) for x in range(0, 5000, 1000) for y in (0, 3000)]
    labels += [("dummy", 0, y) for y in (1000, 2000)] + [("dummy", 4000, y) for y in (1000, 2000)]
    labels += [("A", 1000 + offset_a[0], 1000 + offset_a[1]), ("B", 2000, 1000), ("C", 3000, 1000)]
    labels += [("C", 1000, 2000), ("B", 2000 + offset_b[0], 2000 + offset_b[1]), ("A", 3000, 2000)]
    return labels


HEADER = ["array A B C"]


def test_check_passes_a_clean_square():
    assert check(square(), GRID, HEADER) == []


def ringed(row):
    """One row of (device, x) at y = 0 with dummies at both ends and under and over every position."""
    xs = [x for _name, x in row]
    labels = [(name, x, 0) for name, x in row]
    ends = [min(xs) - GRID, max(xs) + GRID]
    labels += [("dummy", x, 0) for x in ends]
    labels += [("dummy", x, y) for x in xs + ends for y in (-1000, 1000)]
    return labels


@pytest.mark.parametrize("row", [[("A", 0), ("B", 5), ("A", 10), ("B", 15)], [("B", 0), ("A", 5), ("B", 10), ("A", 15)]],
                         ids=["A first", "B first"])
def test_check_at_the_tolerance(row):
    # centroids 5 and 10 nm: exactly one grid step apart
    assert check(ringed(row), GRID, ["array A B"]) == []


@pytest.mark.parametrize("row", [[("A", 0), ("B", 5), ("A", 10), ("B", 20)], [("B", 0), ("A", 5), ("B", 10), ("A", 20)]],
                         ids=["A first", "B first"])
def test_check_just_past_the_tolerance(row):
    # centroids 5 and 12.5 nm
    problems = check(ringed(row), GRID, ["array A B"])
    assert problems == ["centroids of A and B differ by 7.5 nm, over the 5 nm grid step"], problems


@pytest.mark.parametrize("far, near, worst", [("A", "B", "A and C differ by 500 nm"), ("B", "A", "B and C differ by 500 nm")])
def test_check_names_the_worst_pair(far, near, worst):
    # one unit of one device moves by 1 um and one of another by 0.4 um, so their centroids leave C by 500 and 200 nm
    offsets = {far: (1000, 0), near: (400, 0)}
    labels = square(offset_a=offsets["A"], offset_b=offsets["B"])
    problems = [problem for problem in check(labels, GRID, HEADER) if problem.startswith("centroids")]
    print(problems)
    assert problems == [f"centroids of {worst}, over the 5 nm grid step"]


@pytest.mark.parametrize("gone", [("dummy", 0, 1000), ("dummy", 4000, 2000), ("dummy", 2000, 0), ("dummy", 2000, 3000)],
                         ids=["left", "right", "below", "above"])
def test_check_finds_each_missing_side(gone):
    problems = check([label for label in square() if label != gone], GRID, HEADER)
    print(problems)
    side = {"left": "left end", "right": "right end", "below": "bottom", "above": "top"}
    assert any("missing position" in problem for problem in problems)
    assert any(problem.endswith(f"has no dummy at its {wanted}") for wanted in side.values() for problem in problems)


def test_missing_corner_dummy_is_a_missing_position():
    problems = check([label for label in square() if label != ("dummy", 0, 0)], GRID, HEADER)
    assert problems == ["missing position of the 4 x 5 grid at (0.000, 0.000) um"]


HEADERS = [
    ("missing header", [], "no header text"),
    ("two headers", ["array A B C", "array A B C"], "2 header texts"),
    ("name left out", ["array A B"], "units labelled C, which the header does not name"),
    ("device without units", ["array A B C D"], "D has no units and the header does not declare it empty"),
    ("empty device with units", ["array A B=empty C"], "B is declared empty but has 2 units"),
    ("garbled entry", ["array A B C D=full"], "header entry 'D=full' is neither NAME nor NAME=empty"),
    ("dummy in the header", ["array A B C dummy"], "header entry 'dummy'"),
    ("no names", ["array"], "header names no device"),
]


@pytest.mark.parametrize("case, headers, message", HEADERS, ids=[case for case, _h, _m in HEADERS])
def test_header_errors(case, headers, message):
    problems = check(square(), GRID, headers)
    print(f"{case}: {problems}")
    assert any(message in problem for problem in problems)


def test_device_declared_empty_passes():
    assert check(square(), GRID, ["array A B C D=empty"]) == []


def test_check_refuses_an_array_of_dummies():
    assert check([("dummy", 0, 0)], GRID, ["array A=empty"]) == ["no unit is labelled with a device"]


# Drawn arrays
def mim_array(sketch, core, pitch=6000, size=4000, header="array A B", skip=(), moved=None, extra=None):
    """MIM units of a core of names in a full dummy ring on a uniform pitch, labelled at their centres."""
    layer = sketch.kit.MIM["layer"]
    names = [["dummy"] * (len(core[0]) + 2)] + [["dummy", *row, "dummy"] for row in core] + [["dummy"] * (len(core[0]) + 2)]
    for row, line in enumerate(names):
        for column, name in enumerate(line):
            x, y = column * pitch, row * pitch
            sketch.box(layer, (x, y, x + size, y + size))
            if (row, column) in skip:
                continue
            where = (x + size // 2, y + size // 2)
            if moved and moved[0] == (row, column):
                where = (where[0] + moved[1][0], where[1] + moved[1][1])
            sketch.text(name, *where)
    if extra:
        sketch.text(*extra)
    if header:
        sketch.text(header, -1000, -1000)


def drawn_problems(sketch, tmp_path):
    path = sketch.write(tmp_path / "case.gds")
    results = check_gds(path, sketch.kit)
    print(results)
    return results


@pytest.mark.parametrize("kit", KITS)
def test_clean_mim_array_passes(tmp_path, kit):
    sketch = Sketch(kit)
    mim_array(sketch, [["A", "B"], ["B", "A"]])
    assert drawn_problems(sketch, tmp_path) == {"top": []}


def test_label_on_the_unit_edge_passes_and_one_step_off_fails(tmp_path):
    # the unit at row 1, column 1 spans x = 6000 to 10000; its label moves 2000 nm to the edge, then one step past
    def unit_problems_of(shift):
        sketch = Sketch("sky130A")
        mim_array(sketch, [["A", "B"], ["B", "A"]], moved=((1, 1), (shift, 0)))
        return [problem for problem in drawn_problems(sketch, tmp_path)["top"] if "label" in problem]

    assert unit_problems_of(2000) == []
    assert unit_problems_of(2000 + GRID) == ["MIM unit at (8.000, 8.000) um has no label", "label A at (10.005, 8.000) um sits on no unit"]


def test_unit_without_label_fails(tmp_path):
    sketch = Sketch("sky130A")
    mim_array(sketch, [["A", "B"], ["B", "A"]], skip=[(0, 2)])
    problems = drawn_problems(sketch, tmp_path)["top"]
    assert "MIM unit at (14.000, 2.000) um has no label" in problems
    assert "missing position of the 4 x 4 grid at (14.000, 2.000) um" in problems


def test_two_labels_on_one_unit_fail(tmp_path):
    sketch = Sketch("sky130A")
    mim_array(sketch, [["A", "B"], ["B", "A"]], extra=("dummy", 1000, 1000))
    problems = drawn_problems(sketch, tmp_path)["top"]
    assert "MIM unit at (2.000, 2.000) um holds 2 labels" in problems


def test_missing_header_on_a_drawn_array_fails(tmp_path):
    sketch = Sketch("ihp-sg13g2")
    mim_array(sketch, [["C2", "C1"], ["C1", "C2"]], header=None)
    assert drawn_problems(sketch, tmp_path) == {"top": ["no header text 'array NAME ...'"]}


def test_split_with_an_empty_device_passes(tmp_path):
    sketch = Sketch("ihp-sg13g2")
    mim_array(sketch, [["C2", "C2"], ["C2", "C2"]], header="array C1=empty C2")
    assert drawn_problems(sketch, tmp_path) == {"top": []}


def test_unlabelled_mim_units_fail(tmp_path):
    sketch = Sketch("sky130A")
    sketch.box(sketch.kit.MIM["layer"], (0, 0, 4000, 4000))
    assert drawn_problems(sketch, tmp_path) == {"top": ["1 MIM units lie outside every labelled array"]}


def test_labelled_child_array_is_checked_on_its_own(tmp_path):
    sketch = Sketch("sky130A")
    child = sketch.layout.create_cell("cap")
    sketch.box(sketch.kit.MIM["layer"], (0, 0, 4000, 4000), cell=child)
    sketch.text("dummy", 2000, 2000, cell=child)
    sketch.text("array A=empty", -500, -500, cell=child)
    import klayout.db as kdb
    sketch.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(0, 0)))
    results = drawn_problems(sketch, tmp_path)
    assert list(results) == ["cap"] and results["cap"] == ["no unit is labelled with a device"]


def mos_row(sketch, x0, y, names, l=500, space=400, w=1000):
    """A MOS row in the way of the project's arrays: an end dummy gate, two-gate units, an end dummy gate.

    Returns the label positions."""
    pitch = l + space
    gates = 2 * len(names) + 2
    sketch.box(sketch.kit.DIFFUSION, (x0, y, x0 + gates * pitch + space, y + w))
    centres = [x0 + space + l // 2 + index * pitch for index in range(gates)]
    for centre in centres:
        sketch.box("poly", (centre - l // 2, y - 200, centre + l // 2, y + w + 200))
    places = [centres[0]] + [(centres[1 + 2 * index] + centres[2 + 2 * index]) // 2 for index in range(len(names))] + [centres[-1]]
    return [(name, x, y + w // 2) for name, x in zip(["dummy", *names, "dummy"], places)]


def mos_array(sketch, core, skip=(), move=None):
    labels = []
    rows = [["dummy"] * len(core[0]), *core, ["dummy"] * len(core[0])]
    for index, row in enumerate(rows):
        labels += mos_row(sketch, 0, index * 4000, [name for name in row])
    for index, (name, x, y) in enumerate(labels):
        if index in skip:
            continue
        if move and move[0] == index:
            x, y = x + move[1][0], y + move[1][1]
        sketch.text(name, x, y)
    sketch.text("array M1 M2", -1000, -1000)
    return labels


@pytest.mark.parametrize("kit", KITS)
def test_clean_mos_array_passes(tmp_path, kit):
    sketch = Sketch(kit)
    mos_array(sketch, [["M1", "M2"], ["M2", "M1"]])
    assert drawn_problems(sketch, tmp_path) == {"top": []}


def test_mos_unit_without_label_fails(tmp_path):
    # label 5 is the first unit of the first device row
    sketch = Sketch("sky130A")
    labels = mos_array(sketch, [["M1", "M2"], ["M2", "M1"]], skip=[5])
    problems = drawn_problems(sketch, tmp_path)["top"]
    print(labels[5])
    assert sum(problem.startswith("unit with no label: gate at") for problem in problems) == 2
    assert any(problem.startswith("missing position") for problem in problems)


def test_mos_label_off_the_diffusion_fails(tmp_path):
    sketch = Sketch("sky130A")
    mos_array(sketch, [["M1", "M2"], ["M2", "M1"]], move=(5, (0, 1500)))
    problems = drawn_problems(sketch, tmp_path)["top"]
    assert any(problem.startswith("label M1 at") and problem.endswith("sits on no unit") for problem in problems)


@pytest.mark.parametrize("offset, claimed", [(GRID, True), (0, False)], ids=["one step inside the gate pitch", "at the gate pitch"])
def test_mos_claim_reaches_just_under_the_gate_pitch(tmp_path, offset, claimed):
    # two gates 900 nm apart; a label at the first gate plus offset is 900 - offset from the second
    sketch = Sketch("sky130A")
    sketch.box("diff", (0, 0, 2200, 1000))
    for centre in (650, 1550):
        sketch.box("poly", (centre - 250, -200, centre + 250, 1200))
    sketch.text("dummy", 650 + offset, 500)
    layout = read(sketch.write(tmp_path / "case.gds"))
    cell = layout.top_cell()
    texts = [("dummy", 650 + offset, 500)]
    problems = unit_problems(layout, cell, sketch.kit, texts, [])
    print(problems)
    assert problems == ([] if claimed else ["unit with no label: gate at (1.550, 0.500) um"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check_gds(tmp_path / "absent.gds", sky130)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        check_gds(garbled, sky130)


def test_named_cell_without_labels_fails(tmp_path):
    sketch = Sketch("sky130A", name="empty")
    sketch.box("tap", (0, 0, 100, 100))
    path = sketch.write(tmp_path / "empty.gds")
    assert check_gds(path, sky130) == {}
    with pytest.raises(CheckError, match="no labelled array in cell empty"):
        check_gds(path, sky130, cells=["empty"])


# Every build
ARRAY_CELLS = {"current_mirror.gds": ["current_mirror"], "diff_pair.gds": ["diff_pair"],
               "amp.gds": ["current_mirror", "diff_pair", "load_mirror", "output_stage", "amp_miller"],
               "chold.gds": ["chold"], "hold.gds": ["chold"]}
ARRAY_CELLS |= {f"cint_n{split}.gds": [f"cint_n{split}"] for split in (1, 2, 4, 8)}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", [1, 2, 4, 8])
def test_every_built_array_passes(split_builds, kit, split):
    folder = split_builds(kit, split) / "gds"
    files = sorted(folder.glob("*.gds"))
    print(f"checking {len(files)} GDS files in {folder}")
    assert files
    for path in files:
        results = check_gds(path, kits.load(kit))
        print(f"  {path.name}: {results}")
        assert set(ARRAY_CELLS.get(path.name, [])) <= set(results)
        assert all(problems == [] for problems in results.values())
