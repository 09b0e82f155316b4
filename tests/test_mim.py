"""MIM arrays: common centroid, dummy ring and header at every N, and the capacitor ratio by hand"""

import subprocess
from collections import defaultdict

import klayout.db as kdb
import pytest
import yaml

from conftest import KITS, ROOT, SPEC
from roic import kits, spec
from roic.layout.mim import unit_capacitance
from roic.spec import SPLITS
from test_amp_figures import FigureError, read_figures

STUDIES = {"sky130A": "signoff/study_sky130.toml", "ihp-sg13g2": "signoff/study_sg13g2.toml"}


class ArrayError(Exception):
    pass


def mim_arrays(gds, kit):
    """{cell: (labels, header, dielectric boxes)} of every cell that holds MIM units of its own."""
    layout = kdb.Layout()
    layout.read(str(gds))
    text = layout.find_layer(*kit.UNIT_TEXT)
    dielectric = layout.find_layer(*kit.LAYERS[kit.MIM["layer"]])
    found = {}
    for cell in layout.each_cell():
        boxes = [shape.box for shape in cell.shapes(dielectric).each()] if dielectric is not None else []
        if not boxes:
            continue
        texts = [shape for shape in cell.shapes(text).each() if shape.is_text()] if text is not None else []
        headers = [shape.text_string for shape in texts if shape.text_string.startswith("array ")]
        labels = [(shape.text_string, shape.text_pos.x, shape.text_pos.y) for shape in texts
                  if not shape.text_string.startswith("array ")]
        found[cell.name] = (labels, headers, boxes)
    return found


def array_problems(labels, headers, boxes, grid):
    """Problems of one MIM array: labels off units, a broken grid or dummy ring, unequal centroids, a wrong header."""
    if not labels:
        raise ArrayError("no unit labels")
    problems = []

    # one label inside every unit
    for box in boxes:
        inside = [name for name, x, y in labels if box.contains(kdb.Point(x, y))]
        if len(inside) != 1:
            problems.append(f"unit at {box} holds {len(inside)} labels")
    if len(labels) != len(boxes):
        problems.append(f"{len(labels)} labels on {len(boxes)} units")

    # full grid, dummies all round, devices inside
    xs = sorted({x for _name, x, _y in labels})
    ys = sorted({y for _name, _x, y in labels})
    where = {(x, y): name for name, x, y in labels}
    for x in xs:
        for y in ys:
            name = where.get((x, y))
            edge = x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])
            if name is None:
                problems.append(f"no unit at ({x}, {y})")
            elif edge and name != "dummy":
                problems.append(f"{name} at ({x}, {y}) sits in the dummy ring")
            elif not edge and name == "dummy":
                problems.append(f"dummy at ({x}, {y}) sits in the core")

    # centroids
    points = defaultdict(list)
    for name, x, y in labels:
        if name != "dummy":
            points[name].append((x, y))
    centres = {name: (sum(x for x, _ in p) / len(p), sum(y for _, y in p) / len(p)) for name, p in points.items()}
    for name, (x, y) in centres.items():
        for other, (ox, oy) in centres.items():
            if max(abs(x - ox), abs(y - oy)) > grid:
                problems.append(f"centroids of {name} and {other} differ by {max(abs(x - ox), abs(y - oy))} nm")

    # header names every device, empty ones declared
    if len(headers) != 1:
        problems.append(f"{len(headers)} header texts")
    else:
        declared = headers[0].split()[1:]
        named = [entry for entry in declared if not entry.endswith("=empty")]
        if sorted(named) != sorted(points):
            problems.append(f"header {headers[0]!r} does not match the devices {sorted(points)}")
    return problems, centres


EXPECTED = {1: "array C1=empty C2", 2: "array C1 C2", 4: "array C1 C2", 8: "array C1 C2"}
MILLER = {1: "array CM1=empty CM2", 2: "array CM1 CM2", 4: "array CM1 CM2", 8: "array CM1 CM2"}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", SPLITS)
def test_every_mim_array_is_centred_and_ringed(split_builds, kit, split):
    module = kits.load(kit)
    folder = split_builds(kit, split)
    seen = {}
    for gds in sorted((folder / "gds").glob("*.gds")):
        for cell, (labels, headers, boxes) in mim_arrays(gds, module).items():
            problems, centres = array_problems(labels, headers, boxes, module.GRID)
            print(f"  {gds.name} {cell}: {len(boxes)} units, {headers}, centroids {centres}, {problems or 'clean'}")
            assert problems == []
            seen[cell] = headers[0]
    for name in ("cint_n1", "cint_n2", "cint_n4", "cint_n8"):
        assert seen[name] == EXPECTED[int(name[-1])]
    assert seen["chold"] == "array CRS CSS"
    assert seen["amp_miller"] == MILLER[split]


# Own tests of the array check on a 2 x 2 core in a ring
def ring(core):
    """Labels and unit boxes of a core {(column, row): name} in a one-unit dummy ring, units 10 x 20 on a 100 pitch."""
    columns = max(column for column, _row in core) + 1
    rows = max(row for _column, row in core) + 1
    labels = []
    for column in range(columns + 2):
        for row in range(rows + 2):
            name = core.get((column - 1, row - 1), "dummy")
            labels.append((name, column * 100, row * 100))
    boxes = [kdb.Box(x - 5, y - 10, x + 5, y + 10) for _name, x, y in labels]
    return labels, boxes


def test_check_passes_a_cross_coupled_core():
    labels, boxes = ring({(0, 0): "A", (1, 1): "A", (1, 0): "B", (0, 1): "B"})
    assert array_problems(labels, ["array A B"], boxes, 5)[0] == []


@pytest.mark.parametrize("shift,fails", [(5, False), (10, True)], ids=["one grid step", "two grid steps"])
@pytest.mark.parametrize("moved", ["A", "B"])
def test_check_centroid_limit(shift, fails, moved):
    # moving one of two units by 2 * shift moves its device's centroid by shift
    labels, boxes = ring({(0, 0): "A", (1, 1): "A", (1, 0): "B", (0, 1): "B"})
    first = next(index for index, label in enumerate(labels) if label[0] == moved)
    name, x, y = labels[first]
    labels[first] = (name, x + 2 * shift, y)
    problems = array_problems(labels, ["array A B"], boxes, 5)[0]
    assert any("centroids" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("broken", ["dummy in core", "device in ring", "missing unit", "extra label", "no header",
                                    "empty not declared"])
def test_check_finds_each_fault(broken):
    labels, boxes = ring({(0, 0): "A", (1, 1): "A", (1, 0): "B", (0, 1): "B"})
    headers = ["array A B"]
    if broken == "dummy in core":
        labels = [("dummy", x, y) if (x, y) == (100, 100) else (name, x, y) for name, x, y in labels]
    elif broken == "device in ring":
        labels = [("A", x, y) if (x, y) == (0, 0) else (name, x, y) for name, x, y in labels]
    elif broken == "missing unit":
        labels = [label for label in labels if label[1:] != (300, 0)]
    elif broken == "extra label":
        labels = labels + [("A", 150, 150)]
    elif broken == "no header":
        headers = []
    elif broken == "empty not declared":
        headers = ["array A B C"]
    assert array_problems(labels, headers, boxes, 5)[0], f"{broken} went unnoticed"


def test_check_refuses_an_array_without_labels():
    with pytest.raises(ArrayError):
        array_problems([], ["array A"], [kdb.Box(0, 0, 10, 10)], 5)


# Capacitor ratio against the hand value of the unit counts and the model card
def hand_figures(kit_name, counts):
    """error_pct and total_pf of each cint cell from its C1 and C2 unit counts and the kit's unit capacitance."""
    kit = kits.load(kit_name)
    size = spec.load(SPEC, kit_name)["capacitors"][kit_name]["cint"]
    unit = unit_capacitance(kit, size["unit_w"], size["unit_l"])
    figures = []
    for split, (first, second) in zip(SPLITS, counts):
        c1, c2 = first * unit, second * unit
        figures.append((100 * (c2 / (c1 + c2) * split - 1), (c1 + c2) / 1000))
    return figures


def compare(measured, hand, ratio_tolerance=1.0, total_tolerance=0.10, spread=0.01):
    """Mismatches of the measured error_pct and total_pf, cell by cell, against the hand figures."""
    errors, totals = measured.get("cint_error", []), measured.get("cint_sum", [])
    if len(errors) != len(hand) or len(totals) != len(hand):
        raise FigureError(f"{len(errors)} ratio and {len(totals)} total figures for {len(hand)} cells")
    problems = []
    for split, error, total, (hand_error, hand_total) in zip(SPLITS, errors, totals, hand):
        if abs(error - hand_error) > ratio_tolerance:
            problems.append(f"N = {split}: ratio error {error:.3f} percent against {hand_error:.3f} by hand")
        if abs(total / hand_total - 1) > total_tolerance:
            problems.append(f"N = {split}: C1 + C2 {total:.4f} pF against {hand_total:.4f} pF by hand")

    # every cell holds 16 units, so the totals agree; a dropped unit moves one by 6 percent
    if max(totals) > min(totals) * (1 + spread):
        problems.append(f"totals spread from {min(totals):.4f} to {max(totals):.4f} pF")
    return problems


SPLIT_UNITS = [(0, 16), (8, 8), (12, 4), (14, 2)]


@pytest.mark.parametrize("kit", KITS)
def test_cint_ratio_matches_the_hand_value(builds, kit, tmp_path):
    build_root = builds(kit).parents[1]
    out = tmp_path / "signoff"
    command = ["signoff", "sim", STUDIES[kit], "cint_ratio", "--corner", "tt", "-D", f"build={build_root}",
               "--out", str(out), "-j", "2"]
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
    measured = read_figures(out / "spec" / "values.csv")
    hand = hand_figures(kit, SPLIT_UNITS)
    for split, error, total, (hand_error, hand_total) in zip(SPLITS, measured["cint_error"], measured["cint_sum"], hand):
        print(f"  cint_n{split}: error {error:.4f} percent, total {total:.4f} pF; by hand {hand_error:.4f}, {hand_total:.4f}")
    assert compare(measured, hand) == []


DROPS = [(index, device) for index in range(4) for device in ("C1", "C2") if SPLIT_UNITS[index][0] or device == "C2"]


@pytest.mark.parametrize("index,dropped", DROPS, ids=[f"n{SPLITS[index]}-{device}" for index, device in DROPS])
@pytest.mark.parametrize("kit", KITS)
def test_one_dropped_unit_is_caught(kit, index, dropped):
    hand = hand_figures(kit, SPLIT_UNITS)
    short = list(SPLIT_UNITS)
    first, second = short[index]
    short[index] = (first - 1, second) if dropped == "C1" else (first, second - 1)
    figures = hand_figures(kit, short)
    measured = {"cint_error": [error for error, _total in figures], "cint_sum": [total for _error, total in figures]}
    problems = compare(measured, hand)
    print(f"  one {dropped} unit dropped at N = {SPLITS[index]}: {problems}")
    assert problems


@pytest.mark.parametrize("kit", KITS)
def test_a_halved_total_is_caught(kit):
    hand = hand_figures(kit, SPLIT_UNITS)
    for factor in (0.5, 2.0):
        measured = {"cint_error": [error for error, _total in hand], "cint_sum": [total * factor for _error, total in hand]}
        assert len(compare(measured, hand)) == 4


def test_compare_refuses_missing_figures():
    hand = hand_figures("sky130A", SPLIT_UNITS)
    with pytest.raises(FigureError):
        compare({"cint_error": [0.0] * 4}, hand)
    with pytest.raises(FigureError):
        compare({"cint_error": [0.0] * 3, "cint_sum": [3.0] * 4}, hand)


# Split table of the spec
@pytest.mark.parametrize("split,value,accepted", [
    ("n2", [8, 8], True), ("n2", [10, 6], False), ("n2", [6, 10], False),
    ("n8", [14, 2], True), ("n8", [12, 4], False), ("n8", [16, 0], False),
    ("n1", [0, 16], True), ("n1", [2, 14], False),
    ("n4", [11, 5], False), ("n4", [12, 4, 0], False), ("n4", "12/4", False), ("n4", [12.0, 4], False),
], ids=lambda value: str(value))
def test_split_table_limits(tmp_path, split, value, accepted):
    data = yaml.safe_load(SPEC.read_text())
    data["capacitors"]["split"][split] = value
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    print(f"capacitors.split.{split} = {value}: expect {'accepted' if accepted else 'refused'}")
    if accepted:
        spec.load(path, "sky130A")
    else:
        with pytest.raises(spec.SpecError, match=rf"capacitors\.split\.{split}"):
            spec.load(path, "sky130A")


def test_core_that_the_units_cannot_fill_is_refused():
    from roic.layout.draw import LayoutError
    from roic.layout.mim import centroid_core, centroid_pairs
    with pytest.raises(LayoutError, match="do not fill"):
        centroid_core(2, 8, {"C1": 8, "C2": 6})
    with pytest.raises(LayoutError, match="even"):
        centroid_core(2, 8, {"C1": 9, "C2": 7})
    with pytest.raises(LayoutError, match="centre unit"):
        centroid_pairs(3, 3)
