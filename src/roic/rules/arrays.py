"""Array centroid and dummy check"""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

DUMMY = "dummy"


class CheckError(RuntimeError):
    """The check could not run."""


def unit_labels(gds, layer):
    """{cell name: [(label, x, y)]} in nm, for every cell that holds unit labels of its own."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    scale = round(layout.dbu * 1000, 6)
    for cell in layout.each_cell():
        labels = [(shape.text_string, round(shape.text_pos.x * scale), round(shape.text_pos.y * scale))
                  for shape in cell.shapes(index).each() if shape.is_text()]
        if labels:
            found[cell.name] = labels
    return found


def check(labels, tolerance):
    """Problems of one MOS array: device centroids more than tolerance nm apart, or a side without dummies."""
    devices = defaultdict(list)
    for name, x, y in labels:
        if name != DUMMY:
            devices[name].append((x, y))
    if not devices:
        raise CheckError("no device units are labelled")
    problems = []

    # centroids
    centroids = {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                 for name, points in devices.items()}
    names = sorted(centroids)
    for first in names:
        for second in names:
            if first < second:
                dx = abs(centroids[first][0] - centroids[second][0])
                dy = abs(centroids[first][1] - centroids[second][1])
                if max(dx, dy) > tolerance:
                    problems.append(f"centroids of {first} and {second} differ by {max(dx, dy):g} nm")

    # dummies at both ends of every row with devices, and full dummy rows above and below
    rows = defaultdict(list)
    for name, x, y in labels:
        rows[y].append((x, name))
    active = sorted(y for y, row in rows.items() if any(name != DUMMY for _x, name in row))
    xs = [x for points in devices.values() for x, _y in points]
    for y in active:
        row = sorted(rows[y])
        if row[0][1] != DUMMY:
            problems.append(f"row at y = {y} nm has no dummy on the left")
        if row[-1][1] != DUMMY:
            problems.append(f"row at y = {y} nm has no dummy on the right")
    dummies = {(x, y) for name, x, y in labels if name == DUMMY}
    for side, below in (("below", True), ("above", False)):
        bare = sorted({x for x in xs if not any(dx == x and (dy < active[0] if below else dy > active[-1]) for dx, dy in dummies)})
        if bare:
            problems.append(f"no dummy {side} the devices at x = {', '.join(map(str, bare))} nm")
    return problems


def check_gds(gds, layer, tolerance, cells=None):
    """{cell: problems} for every cell with MOS unit labels, or for the named cells, which must have them."""
    found = unit_labels(gds, layer)
    wanted = cells or [name for name, labels in found.items() if any(label == DUMMY for label, _x, _y in labels)]
    results = {}
    for name in wanted:
        if name not in found:
            raise CheckError(f"{gds} has no unit labels in cell {name}")
        results[name] = check(found[name], tolerance)
    if not results:
        raise CheckError(f"{gds} has no labelled array")
    return results


def main(argv=None):
    """Check arrays in GDS files of one kit: python -m roic.rules.arrays KIT FILE..."""
    from .. import kits

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m roic.rules.arrays KIT GDS...", file=sys.stderr)
        return 2
    kit = kits.load(argv[0])
    failed = False
    for gds in argv[1:]:
        try:
            results = check_gds(gds, kit.UNIT_TEXT, kit.GRID)
        except CheckError as error:
            print(f"arrays: {gds}: cannot check: {error}")
            failed = True
            continue
        for cell, problems in results.items():
            print(f"arrays: {gds} {cell}: {'; '.join(problems) if problems else 'centroids equal, dummies on every side'}")
            failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
