"""Block-level routing: m3 risers and m4 trunks"""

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
