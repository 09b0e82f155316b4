"""Guard ring cuts at the corners"""

import itertools

import pytest

from conftest import KITS
from roic import kits
from roic.layout.draw import Drawing
from roic.layout.shapes import guard_ring


def gap(a, b):
    """Euclidean distance in nm between two boxes, 0 where they touch or overlap."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def closest_cuts(kit, width, height):
    """{cut layer: (smallest distance between two cuts, the kit's space)} of a ring round a width x height box."""
    drawing = Drawing(kit, "ring")
    guard_ring(drawing, "p", (0, 0, width, height))
    found = {}
    for cut, _size, space in kit.TAP_CUTS:
        boxes = [box for layer, box in drawing.boxes if layer == cut]
        found[cut] = (min(gap(a, b) for a, b in itertools.combinations(boxes, 2)), space)
    return found


@pytest.mark.parametrize("kit_name", KITS)
def test_corner_cuts_keep_their_space(kit_name):
    # every width and height over one cut pitch, on the grid, so each end margin of both rows is met
    kit = kits.load(kit_name)
    pitch = max(size + space for _cut, size, space in kit.TAP_CUTS)
    worst = {}
    for width, height in itertools.product(range(3000, 3000 + pitch, kit.GRID), repeat=2):
        for cut, (closest, space) in closest_cuts(kit, width, height).items():
            worst[cut] = min(worst.get(cut, closest), closest)
            assert closest >= space, f"{cut} cuts {closest:.1f} nm apart on a {width} x {height} nm ring"
    print(f"{kit_name}: closest cuts {worst}")


def test_gap_in_both_orders():
    assert gap((0, 0, 10, 10), (13, 14, 20, 20)) == gap((13, 14, 20, 20), (0, 0, 10, 10)) == 5.0
    assert gap((0, 0, 10, 10), (5, 5, 20, 20)) == 0
