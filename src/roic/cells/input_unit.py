"""Input unit"""

from ..cell import Cell, Device
from ..layout.draw import Drawing, LayoutError
from ..layout.mos import Array
from ..layout.route import TRUNK, close_block, place_columns, side_by_side, trunks
from .logic import gate_block, gate_devices
from .switch import CLOCKED, SIDES

PORTS = ["VDDA", "VSSA", "VCOM", "SUM", "LINE_S", "LINE_CDS", "LINE_B", "LINE_C", "PHI_SIG", "PHI_REF", "PHI_BC"]
PAIR_PORTS = ["A1", "A2", "B", "PHI1", "PHI2", "VDDA", "VSSA"]
PAIR_TRUNKS = ["VSSA", "VDDA", "PHI1_B", "PHI1", "A1", "B", "A2", "PHI2", "PHI2_B"]

# gap generators: net suffix, the control each follows, and the gates of each kind it drives
GENERATORS = (("S", "PHI_SIG"), ("CDS", "PHI_REF"), ("BC", "PHI_BC"))
FANOUT = {"S": 1, "CDS": 1, "BC": 2}
OUTPUTS = [f"{kind}_{suffix}" for suffix, _phi in GENERATORS for kind in ("JOIN", "PARK")]
CONTROLS = [phi for _suffix, phi in GENERATORS]

# Unit trunks from the bottom up. The clocks stay at the bottom, the supplies and lines lie between them and
# the summing node, and SUM runs on top with only VCOM beside it.
TRUNK_ORDER = CONTROLS + [f"PARK_{suffix}" for suffix, _phi in GENERATORS] + \
    [f"JOIN_{suffix}" for suffix, _phi in GENERATORS] + \
    ["VDDA", "VSSA", "LINE_S", "LINE_CDS", "LINE_B", "LINE_C", "VCOM", "SUM"]

# riser order of each child, from the channel's left; the line and SUM or VCOM come last, next to the child
SWITCH_RISERS = ["PHI", "VSSA", "VDDA", "A", "B"]
PAIR_RISERS = ["PHI1", "PHI2", "VSSA", "VDDA", "A1", "A2", "B"]


def pair_rows(columns, prefix):
    """Unit rows of one side of switch_pair and the source net of each row.

    Each row holds two halves. Every device sits point-symmetric about the array's centre, so both
    switches, their dummies and their inverters share one centroid."""
    half = columns // 2
    first, second = f"{prefix}1", f"{prefix}2"

    def row(left, right):
        return [left] * half + [right] * half

    layout = [
        (row(f"{first}I", f"{second}I"), "rail"),
        (row(f"{first}DA", first), "A1"),
        (row(f"{second}DA", second), "A2"),
        (row(first, second), "B"),
        (row(f"{first}DB", f"{second}DB"), "B"),
        (row(f"{second}DB", f"{first}DB"), "B"),
        (row(second, first), "B"),
        (row(second, f"{second}DA"), "A2"),
        (row(first, f"{first}DA"), "A1"),
        (row(f"{second}I", f"{first}I"), "rail"),
    ]
    return [units for units, _source in layout], [source for _units, source in layout]


def pair_side(kit, name, kind, w, l, columns):
    """Devices and drawing of the NMOS or PMOS half of switch_pair."""
    info = SIDES[kind]
    prefix, rail = info["prefix"], info["rail"]
    units, sources = pair_rows(columns, prefix)
    sources = [rail if source == "rail" else source for source in sources]
    fingers = 2 * columns
    gates, drains, devices = {}, {}, []
    for index in (1, 2):
        main, phi, line = f"{prefix}{index}", f"PHI{index}", f"A{index}"
        on, off = info["on"].replace("PHI", phi), info["off"].replace("PHI", phi)
        dummy_gate = off if kind in CLOCKED else rail
        gates |= {main: on, f"{main}DA": dummy_gate, f"{main}DB": dummy_gate, f"{main}I": phi}
        drains |= {main: (line, "B"), f"{main}DA": line, f"{main}DB": "B", f"{main}I": f"{phi}_B"}
        devices += [
            Device(main, kind, ("B", on, line, rail), w, l, m=2 * fingers),
            Device(f"{main}DA", kind, (line, dummy_gate, line, rail), w, l, m=fingers, dummy=True),
            Device(f"{main}DB", kind, ("B", dummy_gate, "B", rail), w, l, m=fingers, dummy=True),
            Device(f"{main}I", kind, (f"{phi}_B", phi, rail, rail), w, l, m=fingers),
        ]

    # end dummies, two a row with every terminal on the row's source, and the dummy rows on the rail
    devices += [
        Device(f"{prefix}EA1", kind, ("A1", "A1", "A1", rail), w, l, m=4, dummy=True),
        Device(f"{prefix}EA2", kind, ("A2", "A2", "A2", rail), w, l, m=4, dummy=True),
        Device(f"{prefix}EB", kind, ("B", "B", "B", rail), w, l, m=8, dummy=True),
        Device(f"{prefix}ER", kind, (rail, rail, rail, rail), w, l, m=4 + 2 * (fingers + 2), dummy=True),
    ]

    drawing = Drawing(kit, f"{name}_{kind}")
    array = Array(drawing, kind, w, l, units, gates=gates, drains=drains, source=sources, rail=rail).build()
    outer = array.finish(info["ring"], {net: net for net in array.bus_x})
    drawing.port_tops = {net: (x, outer[3]) for net, x in array.bus_x.items()}
    return devices, drawing


def switch_pair(kit, name, size):
    """Two transmission gates onto one node B, A1 to B closed while PHI1 is high and A2 to B while PHI2 is high,
    each with its own inverter and half-size dummies, both in one common-centroid array of each device type."""
    columns, l = size["columns"], size["l"]
    if columns % 2:
        raise LayoutError(f"{name}: {columns} columns cannot be split into halves")
    cell = Cell(name, PAIR_PORTS)
    halves = []
    for kind in ("nmos", "pmos"):
        devices, half = pair_side(kit, name, kind, size[SIDES[kind]["width"]], l, columns)
        cell.devices += devices
        halves.append(half)
    drawing = Drawing(kit, name)
    side_by_side(drawing, halves, PAIR_TRUNKS, PAIR_PORTS)
    cell.drawing = drawing

    nmos, pmos = 4 * columns * size["nmos_w"], 4 * columns * size["pmos_w"]
    box = drawing.outline
    cell.notes.append(f"{name}: two transmission gates onto B, each NMOS {nmos:g} um and PMOS {pmos:g} um wide at "
                      f"L = {l:g} um with half-width dummies and its own inverter, both gates in one common-centroid "
                      f"array of each device type, NMOS in a p-tap ring, PMOS in an n-tap ring; "
                      f"{(box[2] - box[0]) / 1000:g} x {(box[3] - box[1]) / 1000:g} um")
    return cell


def gap_devices(size, suffix, phi, fanout=1):
    """Devices of one gap generator, and the rows and row sources of each of its four arrays.

    The control is delayed through two slow inverters and a fast one, so each edge passes one slow NMOS
    and one slow PMOS stage. JOIN is the control and its delayed copy, PARK is neither, each from a NOR gate
    whose devices have one unit for each gate of a kind that the generator drives."""
    logic, delay = size["logic"], size["delay"]
    widths = {("nmos", "logic"): (logic["nmos_w"], logic["l"]), ("pmos", "logic"): (logic["pmos_w"], logic["l"]),
              ("nmos", "delay"): (delay["nmos_w"], delay["nmos_l"]), ("pmos", "delay"): (delay["pmos_w"], delay["pmos_l"])}
    inverted, late, late_b, later = (f"{net}_{suffix}" for net in ("PHI_B", "LATE", "LATE_B", "LATER"))
    join, park = f"JOIN_{suffix}", f"PARK_{suffix}"
    join_mid, park_mid = f"JOIN_MID_{suffix}", f"PARK_MID_{suffix}"

    # function, kind, array, nets (drain, gate, source)
    table = [
        ("INV", "nmos", "logic", (inverted, phi, "VSSA")),
        ("LATER", "nmos", "logic", (later, late_b, "VSSA")),
        ("JOINA", "nmos", "logic", (join, inverted, "VSSA")),
        ("JOINB", "nmos", "logic", (join, late_b, "VSSA")),
        ("PARKA", "nmos", "logic", (park, phi, "VSSA")),
        ("PARKB", "nmos", "logic", (park, later, "VSSA")),
        ("LATE", "nmos", "delay", (late, inverted, "VSSA")),
        ("LATEB", "nmos", "delay", (late_b, late, "VSSA")),
        ("LATE", "pmos", "delay", (late, inverted, "VDDA")),
        ("LATEB", "pmos", "delay", (late_b, late, "VDDA")),
        ("INV", "pmos", "logic", (inverted, phi, "VDDA")),
        ("LATER", "pmos", "logic", (later, late_b, "VDDA")),
        ("JOINA", "pmos", "logic", ("VDDA", inverted, join_mid)),
        ("JOINB", "pmos", "logic", (join, late_b, join_mid)),
        ("PARKA", "pmos", "logic", ("VDDA", phi, park_mid)),
        ("PARKB", "pmos", "logic", (park, later, park_mid)),
    ]
    nor = ("JOINA", "JOINB", "PARKA", "PARKB")
    devices, named = gate_devices(table, widths, suffix, {function: fanout for function in nor})

    # the NMOS logic in one row, the PMOS logic in rows by source, a delay device a row
    rows = {
        ("nmos", "logic"): ([[named["nmos", "INV"], named["nmos", "LATER"]] +
                             [named["nmos", function] for function in nor for _unit in range(fanout)]], ["VSSA"]),
        ("nmos", "delay"): ([[named["nmos", "LATE"]], [named["nmos", "LATEB"]]], ["VSSA", "VSSA"]),
        ("pmos", "delay"): ([[named["pmos", "LATE"]], [named["pmos", "LATEB"]]], ["VDDA", "VDDA"]),
        ("pmos", "logic"): ([[named["pmos", "INV"], named["pmos", "LATER"]]] +
                            [[named["pmos", "JOINA"], named["pmos", "JOINB"]]] * fanout +
                            [[named["pmos", "PARKA"], named["pmos", "PARKB"]]] * fanout,
                            ["VDDA"] + [join_mid] * fanout + [park_mid] * fanout),
    }
    return devices, widths, rows


def gap_logic(kit, name, size):
    """Devices of the three gap generators, and a block of each: its four arrays without dummies side by side,
    each in its own tap ring, with every net of the generator on a trunk above them. Returns the devices and
    (block, its ports in riser order) for each generator."""
    devices, blocks = [], []
    for suffix, phi in GENERATORS:
        made, _widths, rows = gap_devices(size, suffix, phi, FANOUT[suffix])
        devices += made

        # the row sources of each NOR's PMOS pair stay inside their array
        chain = [f"{net}_{suffix}" for net in ("PHI_B", "LATE", "LATE_B", "LATER")]
        order = ["VSSA", "VDDA", phi, *chain, f"JOIN_{suffix}", f"PARK_{suffix}"]
        block = gate_block(kit, f"{name}_{suffix.lower()}", made, rows, order)
        blocks.append((block, [phi, f"PARK_{suffix}", f"JOIN_{suffix}", "VSSA", "VDDA"]))
    return devices, blocks


def input_unit(kit, spec, parts):
    """input_unit: steers LINE_S, LINE_CDS, LINE_B and LINE_C between SUM and VCOM, break-before-make, with a
    gap made from each control. parts holds switch_line and switch_pair."""
    line, pair = parts["switch_line"], parts["switch_pair"]
    cell = Cell("input_unit", PORTS)
    devices, blocks = gap_logic(kit, "input_unit_logic", spec["input_unit"][kit.NAME])
    cell.devices = devices

    supplies = {"VDDA": "VDDA", "VSSA": "VSSA"}
    joins = ("PAIR", pair, supplies | {"A1": "LINE_S", "A2": "LINE_CDS", "B": "SUM", "PHI1": "JOIN_S", "PHI2": "JOIN_CDS"})
    steering = [
        ("PARKS", line, supplies | {"A": "LINE_S", "B": "VCOM", "PHI": "PARK_S"}),
        ("PARKCDS", line, supplies | {"A": "LINE_CDS", "B": "VCOM", "PHI": "PARK_CDS"}),
        ("PARKB", line, supplies | {"A": "LINE_B", "B": "VCOM", "PHI": "PARK_BC"}),
        ("PARKC", line, supplies | {"A": "LINE_C", "B": "VCOM", "PHI": "PARK_BC"}),
        ("JOINB", line, supplies | {"A": "LINE_B", "B": "SUM", "PHI": "JOIN_BC"}),
        ("JOINC", line, supplies | {"A": "LINE_C", "B": "SUM", "PHI": "JOIN_BC"}),
    ]
    cell.instances = [joins] + steering

    # logic, the VCOM switches in two columns, then the switches onto SUM at the right
    drawing = Drawing(kit, "input_unit")
    switches = {instance: (child.drawing, nets, SWITCH_RISERS) for instance, child, nets in steering}
    columns = [
        [(block, {net: net for net in ports}, ports) for block, ports in blocks],
        [switches["PARKS"], switches["PARKCDS"]],
        [switches["PARKB"], switches["PARKC"]],
        [(pair.drawing, joins[2], PAIR_RISERS)],
        [switches["JOINB"], switches["JOINC"]],
    ]
    pins, _right = place_columns(drawing, columns, 0, 0)
    placed = trunks(drawing, pins, TRUNK_ORDER, 3000)

    # outer p-tap ring tied to VSSA, port pins at the left ends of their trunks
    outer = close_block(drawing, placed["VSSA"], snap=True)
    for port in PORTS:
        y, x0, _x1 = placed[port]
        drawing.pin("m4", (x0, y - TRUNK // 2, x0 + 1000, y + TRUNK // 2), port)
    drawing.outline = outer
    drawing.trunk_ends = placed
    cell.drawing = drawing

    logic_fingers = sum(device.m for device in devices)
    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    cell.notes.append(f"input_unit: LINE_S and LINE_CDS onto SUM through switch_pair, LINE_B and LINE_C through "
                      f"switch_line, every line onto VCOM through switch_line; three gap generators of "
                      f"{len(devices)} devices in {logic_fingers} fingers, each generator in four arrays without dummies, "
                      f"each array in its own tap ring; {width:g} x {height:g} um")
    cell.notes += [note for _i, child, _n in cell.instances for note in child.notes]
    return cell
