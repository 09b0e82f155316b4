"""Hold capacitors and their sampling switches"""

from ..cell import Cell, Device
from ..layout.draw import Drawing
from ..layout.route import MARGIN, TRUNK, close_block, land_buses, pin_ports, place_columns, trunks
from .logic import gate_block, gate_devices

PORTS = ["VDDA", "VSSA", "VCOM", "OUT", "RS_TOP", "RS_BOT", "SS_TOP", "SS_BOT", "PHI_TR", "PHI_SR", "PHI_TS", "PHI_SS"]

# Trunks from the bottom up. Each plate trunk of C_RS has the same neighbours as its C_SS twin mirrored about
# VCOM, and the clocks stay below OUT, away from the plates.
TRUNK_ORDER = ["VSSA", "VDDA", "PHI_TR", "PHI_SR", "PHI_TS", "PHI_SS", "OUT",
               "RS_BOT", "RS_TOP", "VCOM", "SS_TOP", "SS_BOT"]

# switches of each capacitor from the top of its column down: (instance, A, B, PHI)
COLUMNS = {
    "RS": [("TR", "RS_TOP", "VCOM", "PHI_TR"), ("SR", "RS_BOT", "OUT", "PHI_SR")],
    "SS": [("TS", "SS_TOP", "VCOM", "PHI_TS"), ("SS", "SS_BOT", "OUT", "PHI_SS")],
}

# clear of each capacitor: net suffix, top-plate control, bottom-plate control and bottom plate
CLEARS = {"RS": ("R", "PHI_TR", "PHI_SR", "RS_BOT"), "SS": ("S", "PHI_TS", "PHI_SS", "SS_BOT")}
SWITCH_RISERS = ["A", "B", "PHI", "VDDA", "VSSA"]


def clear_devices(size, suffix, top, bottom, plate):
    """Devices of one clear, and the rows and row sources of each of its three arrays.

    CLR is high while the top-plate control is high and the bottom-plate control is still low, from an
    inverter and a NOR gate, and its NMOS joins the bottom plate to VCOM."""
    logic, clear = size["logic"], size["clear"]
    widths = {("nmos", "logic"): (logic["nmos_w"], logic["l"]), ("pmos", "logic"): (logic["pmos_w"], logic["l"])}
    inverted, cleared, middle = f"{top}_B", f"CLR_{suffix}", f"CLR_MID_{suffix}"

    # function, kind, array, nets (drain, gate, source)
    table = [
        ("INV", "nmos", "logic", (inverted, top, "VSSA")),
        ("NORA", "nmos", "logic", (cleared, inverted, "VSSA")),
        ("NORB", "nmos", "logic", (cleared, bottom, "VSSA")),
        ("INV", "pmos", "logic", (inverted, top, "VDDA")),
        ("NORA", "pmos", "logic", (middle, inverted, "VDDA")),
        ("NORB", "pmos", "logic", (cleared, bottom, middle)),
    ]
    devices, named = gate_devices(table, widths, suffix)
    switch = Device(f"MNCLR_{suffix}", "nmos", (plate, cleared, "VCOM", "VSSA"), clear["nmos_w"], clear["l"],
                    m=2 * clear["units"])
    devices.append(switch)

    # a logic device a row, the NOR's series PMOS on its middle net, the clear NMOS in one row on VCOM
    rows = {
        ("nmos", "logic"): ([[named["nmos", function]] for function in ("INV", "NORA", "NORB")], ["VSSA"] * 3),
        ("pmos", "logic"): ([[named["pmos", "INV"]], [named["pmos", "NORA"]], [named["pmos", "NORB"]]],
                            ["VDDA", "VDDA", middle]),
        ("nmos", "clear"): ([[switch.name] * clear["units"]], ["VCOM"]),
    }
    return devices, rows


def clear_block(kit, size, capacitor):
    """Devices of the clear of one capacitor and a block of them, with its ports in riser order."""
    suffix, top, bottom, plate = CLEARS[capacitor]
    devices, rows = clear_devices(size, suffix, top, bottom, plate)
    order = ["VSSA", "VDDA", top, bottom, f"{top}_B", f"CLR_{suffix}", "VCOM", plate]
    block = gate_block(kit, f"hold_clear_{suffix.lower()}", devices, rows, order)
    return devices, block, [top, bottom, "VSSA", "VDDA", "VCOM", plate]


def hold(kit, spec, parts):
    """hold: chold with a top-plate switch from each top plate to VCOM and a bottom-plate switch from each
    bottom plate to OUT, all of them switch_sample, and a clear of each bottom plate to VCOM while its
    top-plate switch is closed and its bottom-plate switch still open. parts holds chold and switch_sample."""
    capacitor, sample = parts["chold"], parts["switch_sample"]
    size = spec["hold"][kit.NAME]
    cell = Cell("hold", PORTS)
    chold_nets = {port: port for port in capacitor.ports}
    columns = []
    cell.instances = [("CHOLD", capacitor, chold_nets)]
    for name, switches in COLUMNS.items():
        column = []
        for instance, a, b, phase in switches:
            nets = {"A": a, "B": b, "PHI": phase, "VDDA": "VDDA", "VSSA": "VSSA"}
            cell.instances.append((instance, sample, nets))
            column.append((sample.drawing, nets, SWITCH_RISERS))
        devices, block, ports = clear_block(kit, size, name)
        cell.devices += devices
        column.append((block, {net: net for net in ports}, ports))
        columns.append(column)

    # one column for each capacitor, the top-plate switch on top and the clear at the bottom, then chold at
    # the right, its top on the band's top
    drawing = Drawing(kit, "hold")
    capacitor_box = capacitor.drawing.bbox()
    band_top = capacitor_box[3] - capacitor_box[1]
    pins, x = place_columns(drawing, columns, 0, band_top, MARGIN)
    chold_x = x + MARGIN - capacitor_box[0]
    chold_y = -capacitor_box[1]
    drawing.place(capacitor.drawing, chold_x, chold_y)

    # trunks above the band, then the capacitor buses up to theirs
    placed = trunks(drawing, pins, TRUNK_ORDER, band_top + 3000)
    land_buses(drawing, capacitor, chold_x, chold_y, chold_nets, placed)

    # Carry the VSSA bus of chold on up to the top trunk. It lies between the bottom-plate and the top-plate
    # buses, and without it the SS_BOT bus runs beside the RS_TOP bus above the VSSA trunk.
    bus = chold_x + capacitor.drawing.port_tops["VSSA"][0]
    top = placed[TRUNK_ORDER[-1]][0] + 200
    drawing.rect(kit.MIM["bottom"], (bus - kit.BUS // 2, placed["VSSA"][0], bus + kit.BUS // 2, top))

    # Start every plate trunk at the left end of the C_RS trunks, so that each C_SS trunk is as long as its C_RS
    # twin and carries the same coupling to its neighbours.
    start = min(placed[net][1] for net in ("RS_TOP", "RS_BOT"))
    for net in ("RS_TOP", "RS_BOT", "SS_TOP", "SS_BOT"):
        trunk_y, x0, x1 = placed[net]
        if x0 > start:
            drawing.rect("m4", (start, trunk_y - TRUNK // 2, x0 + TRUNK, trunk_y + TRUNK // 2))
        placed[net] = (trunk_y, start, x1)

    # outer p-tap ring tied to VSSA, one thick-oxide marker over the cell, pins at the left end of the trunks
    outer = close_block(drawing, placed["VSSA"], snap=True)
    pin_ports(drawing, cell.ports, placed)
    drawing.outline = outer
    drawing.trunk_ends = placed
    cell.drawing = drawing

    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    clear = size["clear"]
    cell.notes.append("hold: chold with C_RS and C_SS on separate plates, top plates to VCOM through switches on "
                      "PHI_TR and PHI_TS, bottom plates to OUT through switches on PHI_SR and PHI_SS, all four "
                      f"switch_sample, each bottom plate cleared to VCOM by an NMOS of "
                      f"{2 * clear['units'] * clear['nmos_w']:g} um at L = {clear['l']:g} um from an inverter and a "
                      f"NOR gate, {len(cell.devices)} devices in arrays without dummies, one column of switches "
                      f"and clear for each capacitor; {width:g} x {height:g} um")
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell
