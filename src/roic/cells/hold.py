"""Hold capacitors and their sampling switches"""

from ..cell import Cell
from ..layout.draw import Drawing
from ..layout.route import MARGIN, TRUNK, close_block, land_buses, pin_ports, switch_columns, trunks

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


def hold(kit, parts):
    """hold: chold with a top-plate switch from each top plate to VCOM and a bottom-plate switch from each
    bottom plate to OUT, all of them switch_sample. parts holds chold and switch_sample."""
    capacitor, sample = parts["chold"], parts["switch_sample"]
    cell = Cell("hold", PORTS)
    chold_nets = {port: port for port in capacitor.ports}
    columns = []
    cell.instances = [("CHOLD", capacitor, chold_nets)]
    for switches in COLUMNS.values():
        column = []
        for instance, a, b, phase in switches:
            nets = {"A": a, "B": b, "PHI": phase, "VDDA": "VDDA", "VSSA": "VSSA"}
            cell.instances.append((instance, sample, nets))
            column.append((sample, nets))
        columns.append(column)

    # one column for each capacitor, the top-plate switch on top, then chold at the right, its top on the band's top
    drawing = Drawing(kit, "hold")
    pins = {}
    capacitor_box = capacitor.drawing.bbox()
    band_top = capacitor_box[3] - capacitor_box[1]
    x = switch_columns(drawing, columns, 0, band_top, pins)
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
    cell.notes.append("hold: chold with C_RS and C_SS on separate plates, top plates to VCOM through switches on "
                      "PHI_TR and PHI_TS, bottom plates to OUT through switches on PHI_SR and PHI_SS, all four "
                      f"switch_sample, one column of switches for each capacitor; {width:g} x {height:g} um")
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell
