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


MARGIN = 1000  # nm between a channel of risers and the block it serves


def riser_x(kit, channel, index):
    """x of the index-th m3 riser of a channel that starts at channel, on the kit's grid."""
    riser = channel + index * kit.BUS_PITCH + kit.BUS // 2
    return riser - riser % kit.GRID


def spur(drawing, riser, x, y):
    """A block's m4 trunk carried left to a riser, with the cut onto the riser."""
    drawing.rect("m4", (riser - 300, y - TRUNK // 2, x, y + TRUNK // 2))
    via_stack(drawing, riser, y, "m3", "m4")


def switch_columns(drawing, columns, x, top, pins):
    """Place switch cells in columns from x to the right, the top of each column at top.

    columns lists each column's switches from the top down as (cell, {port: net}). Every column has a channel
    of risers at its left, one riser for each port of each switch, and each switch trunk is carried left to
    its riser. Adds the risers' (x, y) to pins under their nets and returns the x right of the last column."""
    kit = drawing.kit
    box = columns[0][0][0].drawing.bbox()
    width, height = box[2] - box[0], box[3] - box[1]
    for column in columns:
        ports = max(len(child.ports) for child, _nets in column)
        channel = x + MARGIN
        x += MARGIN + len(column) * ports * kit.BUS_PITCH + MARGIN
        for row, (child, nets) in enumerate(column):
            sx, sy = x - box[0], top - (row + 1) * height - row * MARGIN - box[1]
            drawing.place(child.drawing, sx, sy)
            for index, port in enumerate(child.ports):
                riser = riser_x(kit, channel, row * ports + index)
                y, x0, _x1 = child.drawing.trunk_ends[port]
                spur(drawing, riser, sx + x0 + 500, sy + y)
                pins.setdefault(nets[port], []).append((riser, sy + y))
        x += width + MARGIN
    return x


def land_buses(drawing, capacitor, x, y, nets, placed):
    """Carry every bus of a capacitor array placed at (x, y) up in its plate metal to the trunk of its net.

    nets maps the array's ports to nets and placed is what trunks() returned; each trunk is stretched over its
    buses, and buses that land on one trunk share one strap of plate metal."""
    kit = drawing.kit
    plate = kit.MIM["bottom"]
    landed = {}
    for port, (bx, top) in capacitor.drawing.port_tops.items():
        net, bus = nets[port], x + bx
        trunk_y, x0, x1 = placed[net]
        drawing.rect(plate, (bus - kit.BUS // 2, y + top - 600, bus + kit.BUS // 2, trunk_y + 200))
        via_stack(drawing, bus, trunk_y, "m4", plate)
        drawing.rect("m4", (min(x0, bus - 500), trunk_y - TRUNK // 2, max(x1, bus + 500), trunk_y + TRUNK // 2))
        placed[net] = (trunk_y, min(x0, bus - 500), max(x1, bus + 500))
        landed.setdefault(net, []).append(bus)

    # one strap across the pads of buses that land on one trunk, so no narrow notch is left between them
    pad = kit.VIA_PADS[plate] // 2
    for net, xs in landed.items():
        if len(xs) > 1:
            trunk_y = placed[net][0]
            drawing.rect(plate, (min(xs) - pad, trunk_y - pad, max(xs) + pad, trunk_y + pad))


def pin_ports(drawing, ports, placed):
    """An m4 pin for each port at the left end of its trunk."""
    for port in ports:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)

def place_columns(drawing, columns, x, top, margin=1000):
    """Place child drawings in columns from x rightwards, each column hanging from top, with a channel of m3
    risers at its left, and carry every port trunk of each child left to its riser.

    columns is a list of columns, each a list of (child drawing, {port: net}, ports in riser order); every
    child has trunk_ends. Risers are ordered by row, then by the given port order, from the channel's left.
    Returns the riser ends {net: [(x, y)]} for trunks and the x right of the last column."""
    kit = drawing.kit
    pins = {}
    for column in columns:
        risers = sum(len(order) for _child, _nets, order in column)
        channel = x + margin
        x += margin + risers * kit.BUS_PITCH + margin
        width = max(child.bbox()[2] - child.bbox()[0] for child, _nets, _order in column)
        y = top
        position = 0
        for child, nets, order in column:
            box = child.bbox()
            sx, sy = x - box[0], y - box[3]
            drawing.place(child, sx, sy)
            for port in order:
                riser = channel + position * kit.BUS_PITCH + kit.BUS // 2
                riser -= riser % kit.GRID
                trunk_y, x0, _x1 = child.trunk_ends[port]
                spur(drawing, riser, sx + x0 + 500, sy + trunk_y)
                pins.setdefault(nets[port], []).append((riser, sy + trunk_y))
                position += 1
            y -= box[3] - box[1] + margin
        x += width + margin
    return pins, x


def side_by_side(drawing, children, order, ports, gap=2000):
    """Place child drawings left to right with their bottoms aligned, join their buses in m4 trunks above
    them, pin the ports at the left ends of their trunks, and cover the cell with one thick-oxide marker.

    Each child has port_tops {net: (bus x, bus top)}; order lists the trunk nets from the bottom up, and a bus
    whose net is not in order ends at its child's top. Returns the trunks {net: (y, x0, x1)}."""
    pins = {}
    x = 0
    for child in children:
        x0, y0, x1, _y1 = child.bbox()
        drawing.place(child, x - x0, -y0)
        for net, (px, py) in child.port_tops.items():
            pins.setdefault(net, []).append((px + x - x0, py - y0))
        x += x1 - x0 + gap
    base = max(y for points in pins.values() for _x, y in points) + 1500
    placed = trunks(drawing, pins, order, base)
    for port in ports:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)
    drawing.trunk_ends = placed
    outline = drawing.bbox()
    thick_oxide(drawing, outline)
    drawing.outline = outline
    return placed
