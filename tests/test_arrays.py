"""Common-centroid placement and dummies of the MOS arrays"""

import os
import shutil
import subprocess
from collections import defaultdict

import pytest

from conftest import CASES, KITS, ROOT, SPEC, run_roic
from roic import kits
from roic.kits import sky130
from roic.rules.arrays import CheckError, check, check_gds, unit_labels

LAYER = sky130.UNIT_TEXT
GRID = sky130.GRID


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
    assert check_gds(gds, module.UNIT_TEXT, module.GRID) == {cell: []}


def test_missing_dummy_case_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    print("applying tests/cases/missing_dummy.patch to a copy of the sources")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "missing_dummy.patch")], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = run_roic("build", "--kit", "sky130A", "--spec", SPEC, "--split", 2, "--out", tmp_path / "build", env=env)
    assert result.returncode == 0, result.stderr
    results = check_gds(tmp_path / "build" / "sky130A" / "n2" / "gds" / "diff_pair.gds", LAYER, GRID)
    print(f"  check says {results}")
    assert any("no dummy on the left" in problem for problem in results["diff_pair"])


# Own tests of the check on small label sets
def square(offset_a=(0, 0), offset_b=(0, 0)):
    """Two devices in an ABBA square with a dummy ring; offsets move one unit of each device."""
    labels = [("dummy", x, y) for x in range(0, 5000, 1000) for y in (0, 3000)]
    labels += [("dummy", 0, y) for y in (1000, 2000)] + [("dummy", 4000, y) for y in (1000, 2000)]
    labels += [("A", 1000 + offset_a[0], 1000 + offset_a[1]), ("B", 2000, 1000), ("C", 3000, 1000)]
    labels += [("C", 1000, 2000), ("B", 2000 + offset_b[0], 2000 + offset_b[1]), ("A", 3000, 2000)]
    return labels


def test_check_passes_a_clean_square():
    assert check(square(), GRID) == []


def ringed(row):
    """One row of (device, x) at y = 0 with dummies at both ends and under and over every unit."""
    xs = [x for _name, x in row]
    labels = [(name, x, 0) for name, x in row]
    labels += [("dummy", min(xs) - GRID, 0), ("dummy", max(xs) + GRID, 0)]
    labels += [("dummy", x, y) for x in xs for y in (-1000, 1000)]
    return labels


@pytest.mark.parametrize("row", [[("A", 0), ("B", 5), ("A", 10), ("B", 15)], [("B", 0), ("A", 5), ("B", 10), ("A", 15)]],
                         ids=["A first", "B first"])
def test_check_at_the_tolerance(row):
    # centroids 5 and 10 nm: exactly one grid step apart
    assert check(ringed(row), GRID) == []


@pytest.mark.parametrize("row", [[("A", 0), ("B", 5), ("A", 10), ("B", 20)], [("B", 0), ("A", 5), ("B", 10), ("A", 20)]],
                         ids=["A first", "B first"])
def test_check_just_past_the_tolerance(row):
    # centroids 5 and 12.5 nm
    problems = check(ringed(row), GRID)
    assert any("centroids of A and B differ by 7.5 nm" in problem for problem in problems), problems


@pytest.mark.parametrize("gone", [("dummy", 0, 1000), ("dummy", 4000, 2000), ("dummy", 2000, 0), ("dummy", 2000, 3000)],
                         ids=["left", "right", "below", "above"])
def test_check_finds_each_missing_side(gone):
    problems = check([label for label in square() if label != gone], GRID)
    assert problems, f"a missing dummy at {gone} went unnoticed"


def test_check_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(CheckError):
        check_gds(tmp_path / "absent.gds", LAYER, GRID)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError):
        check_gds(garbled, LAYER, GRID)
    with pytest.raises(CheckError):
        check([("dummy", 0, 0)], GRID)


def test_check_refuses_a_layout_without_labels(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.create_cell("empty").shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError):
        check_gds(tmp_path / "empty.gds", LAYER, GRID)
