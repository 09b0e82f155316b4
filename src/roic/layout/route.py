"""Block-level routing: m3 risers and m4 trunks"""

from .shapes import guard_ring, thick_oxide, via_stack

TRUNK = 400
TRUNK_PITCH = 1000


def trunks(drawing, pins, order, base):
    """Join pins in m4, one horizontal trunk a net.

    pins maps a net to (x, y) points where a vertical m3 bus ends; each bus is raised to its trunk, or
    lowered to it from a point above. order lists the nets from the lowest trunk up. Returns {net: (y, x0, x1)}."""
    kit = drawing.kit
    half = kit.VIA_CUTS["v3"] // 2
    placed = {}
    for position, net in enumerate(order):
        y = base + position * TRUNK_PITCH
        xs = [x for x, _y in pins.get(net, [])]
        for x, top in pins.get(net, []):
            span = (top - 300, y + 190) if top < y else (y - 190, top + 300)
            drawing.rect("m3", (x - kit.BUS // 2, span[0], x + kit.BUS // 2, span[1]))
            drawing.rect("v3", (x - half, y - half, x + half, y + half))
        if not xs:
            continue
        x0, x1 = min(xs) - 400, max(xs) + 400
        if x1 - x0 < 2000:
            x1 = x0 + 2000
        drawing.rect("m4", (x0, y - TRUNK // 2, x1, y + TRUNK // 2))
        placed[net] = (y, x0, x1)
    return placed


def close_block(drawing, vssa, snap=False):
    """Ring everything drawn in a p-tap guard ring, tie it to the VSSA trunk (y, x0, x1) at its left, cover the
    cell with one thick-oxide marker, and return the ring's outer edge. snap puts the ring's inner edge on the
    kit's grid."""
    kit = drawing.kit
    inner = drawing.bbox()
    inner = (inner[0] - kit.CLEARANCE, inner[1] - kit.CLEARANCE, inner[2] + kit.CLEARANCE, inner[3] + kit.CLEARANCE)
    if snap:
        inner = tuple(value - value % kit.GRID for value in inner)
    outer = guard_ring(drawing, "p", inner)
    vssa_y, _x0, vssa_x1 = vssa
    ring_x = inner[0] - kit.RING // 2
    drawing.rect("m4", (ring_x - 200, vssa_y - TRUNK // 2, vssa_x1, vssa_y + TRUNK // 2))
    via_stack(drawing, ring_x, vssa_y, "m1", "m4")
    thick_oxide(drawing, outer)
    return outer
