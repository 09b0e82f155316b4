"""Transmission-gate switch"""

from ..cell import Cell, Device
from ..layout.draw import Drawing, LayoutError
from ..layout.mos import Array
from ..layout.route import TRUNK, trunks
from ..layout.shapes import thick_oxide
from .amp import GAP

PORTS = ["A", "B", "PHI", "VDDA", "VSSA"]
TRUNK_ORDER = ["VSSA", "VDDA", "PHI", "PHI_B", "A", "B"]

# gate of the main device, gate of its dummies, rail and ring of each side
SIDES = {
    "nmos": {"prefix": "MN", "on": "PHI", "off": "PHI_B", "rail": "VSSA", "ring": "p", "width": "nmos_w"},
    "pmos": {"prefix": "MP", "on": "PHI_B", "off": "PHI", "rail": "VDDA", "ring": "n", "width": "pmos_w"},
}

# Clock only the PMOS dummies and hold the NMOS dummies off with their gates on the rail. The NMOS opens
# while the PMOS still conducts, so its charge returns to the line, and an NMOS dummy on PHI_B would then
# take from B a charge that was never left there.
CLOCKED = ("pmos",)


def rows(columns, prefix):
    """Unit rows of one side and the source net of each row.

    The main device fills half of four rows, its A-side and B-side dummies fill the other halves, and the
    inverter device sits in the first and last rows, each device placed point-symmetric about the centre."""
    half = columns // 2
    main, dummy_a, dummy_b, inverter = prefix, f"{prefix}DA", f"{prefix}DB", f"{prefix}I"
    layout = [
        ([inverter] * half + [None] * half, "rail"),
        ([dummy_a] * half + [main] * half, "A"),
        ([main] * half + [dummy_b] * half, "B"),
        ([dummy_b] * half + [main] * half, "B"),
        ([main] * half + [dummy_a] * half, "A"),
        ([None] * half + [inverter] * half, "rail"),
    ]
    return [row for row, _source in layout], [source for _row, source in layout]


def side(kit, name, kind, w, l, columns, low=False):
    """Devices and drawing of the NMOS or PMOS half of a switch, closed while PHI is low if low is set."""
    info = dict(SIDES[kind])
    if low:
        info["on"], info["off"] = info["off"], info["on"]
    prefix, rail = info["prefix"], info["rail"]
    units, sources = rows(columns, prefix)
    sources = [rail if source == "rail" else source for source in sources]
    dummy_gate = info["off"] if kind in CLOCKED else rail
    gates = {prefix: info["on"], f"{prefix}DA": dummy_gate, f"{prefix}DB": dummy_gate, f"{prefix}I": "PHI"}
    drains = {prefix: ("A", "B"), f"{prefix}DA": "A", f"{prefix}DB": "B", f"{prefix}I": "PHI_B"}
    # The switch is no matched array, so it has no end dummies and no dummy rows: every extracted device is
    # simulated in every column run. The half-size dummies stay, because they cancel the channel charge.
    drawing = Drawing(kit, f"{name}_{kind}")
    array = Array(drawing, kind, w, l, units, gates=gates, drains=drains, source=sources, rail=rail,
                  dummies=False).build()
    nets = list(array.bus_x)
    outer = array.finish(info["ring"], {net: net for net in nets}, labels=False)
    drawing.port_tops = {net: (array.bus_x[net], outer[3]) for net in nets}

    # schematic of the same units, the empty halves of the inverter rows on the rail
    fingers = 2 * columns
    devices = [
        Device(prefix, kind, ("B", info["on"], "A", rail), w, l, m=2 * fingers),
        Device(f"{prefix}DA", kind, ("A", dummy_gate, "A", rail), w, l, m=fingers, dummy=True),
        Device(f"{prefix}DB", kind, ("B", dummy_gate, "B", rail), w, l, m=fingers, dummy=True),
        Device(f"{prefix}I", kind, ("PHI_B", "PHI", rail, rail), w, l, m=fingers),
        Device(f"{prefix}ER", kind, (rail, rail, rail, rail), w, l, m=fingers, dummy=True),
    ]
    return devices, drawing


def switch(kit, name, size, low=False, phase_b=False):
    """CMOS transmission gate from A to B, closed while PHI is high (or low if low is set), with its own PHI_B
    inverter and half-size dummies on both sides of each device, clocked for the types in CLOCKED. phase_b
    brings the inverter's output out as a port, so a device outside can move with the switch's PMOS."""
    columns, l = size["columns"], size["l"]
    if columns % 2:
        raise LayoutError(f"{name}: {columns} columns cannot be split into halves")
    ports = PORTS + ["PHI_B"] if phase_b else PORTS
    cell = Cell(name, ports)
    drawing = Drawing(kit, name)
    pins = {}
    x = 0
    for kind in ("nmos", "pmos"):
        devices, child = side(kit, name, kind, size[SIDES[kind]["width"]], l, columns, low)
        cell.devices += devices

        # halves side by side, bottoms aligned
        x0, y0, x1, _y1 = child.bbox()
        drawing.place(child, x - x0, -y0)
        for net, (px, py) in child.port_tops.items():
            pins.setdefault(net, []).append((px + x - x0, py - y0))
        x += x1 - x0 + GAP

    # trunks above the halves, pins on the ports' trunks
    base = max(y for points in pins.values() for _x, y in points) + 1500
    placed = trunks(drawing, pins, TRUNK_ORDER, base)
    for port in ports:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)
    drawing.trunk_ends = placed
    outline = drawing.bbox()
    thick_oxide(drawing, outline)
    drawing.outline = outline
    cell.drawing = drawing

    main = 4 * columns * size["nmos_w"], 4 * columns * size["pmos_w"]
    closed = " closed while PHI is low" if low else ""
    cell.notes.append(f"{name}: transmission gate{closed}, NMOS {main[0]:g} um and PMOS {main[1]:g} um wide at L = {l:g} um, "
                      f"a half-width dummy of each device on A and on B, clocked for {' and '.join(CLOCKED)} "
                      f"and held off otherwise, PHI_B inverter of "
                      f"{main[0] / 2:g} um and {main[1] / 2:g} um; each device type in its own common-centroid "
                      "array without end dummies or dummy rows, NMOS in a p-tap ring, PMOS in an n-tap ring")
    return cell


def without_dummies(cell, name):
    """A copy of a switch's schematic with the half-size dummies left out, for the charge-injection bench only."""
    copy = Cell(name, list(cell.ports))
    copy.devices = [device for device in cell.devices if not device.name.endswith(("DA", "DB"))]
    return copy
