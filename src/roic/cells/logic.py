"""Static CMOS gates"""

from ..cell import Device
from ..layout.draw import Drawing
from ..layout.mos import Array
from ..layout.route import side_by_side
from .switch import SIDES


def gate_devices(table, widths, suffix, units=None):
    """Devices of a gate table, one two-finger unit each unless units gives a function more, and their names by
    (kind, function).

    table lists (function, kind, array, (drain, gate, source)) and widths maps (kind, array) to (w, l)."""
    devices, named = [], {}
    for function, kind, array, (drain, gate, source) in table:
        name = f"{SIDES[kind]['prefix']}{function}_{suffix}"
        w, l = widths[kind, array]
        count = (units or {}).get(function, 1)
        devices.append(Device(name, kind, (drain, gate, source, SIDES[kind]["rail"]), w, l, m=2 * count))
        named[kind, function] = name
    return devices, named


def gate_block(kit, name, devices, rows, order):
    """A block of gates: one array without dummies for each entry of rows, each in its own tap ring, side by
    side, with the nets of order on trunks above them.

    rows maps (kind, array) to (unit rows, row sources) and every unit names a device of devices; the units of
    one array share their width and length. A net that is not in order stays inside its array."""
    found = {device.name: device for device in devices}
    children = []
    for (kind, array), (units, sources) in rows.items():
        names = [unit for row in units for unit in row]
        w, l = found[names[0]].w, found[names[0]].l
        child = Drawing(kit, f"{name}_{kind}_{array}")
        built = Array(child, kind, w, l, units, gates={unit: found[unit].nets[1] for unit in names},
                      drains={unit: found[unit].nets[0] for unit in names}, source=sources,
                      rail=SIDES[kind]["rail"], dummies=False).build()
        outer = built.finish(SIDES[kind]["ring"], {}, labels=False)
        child.port_tops = {net: (x, outer[3]) for net, x in built.bus_x.items()}
        children.append(child)

    block = Drawing(kit, name)
    side_by_side(block, children, order, [])
    return block
