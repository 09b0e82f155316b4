"""MIM capacitor arrays"""

from .draw import LayoutError, nm

GAP = 1000
VIA_PITCH = 800


def _edge(kit):
    """Bottom plate beyond the outer units: the kit's enclosure of capm and a margin."""
    return kit.RULES["met3_enclose_capm"] + 360


def footprint(kit, columns, rows, width, length):
    """Width and height in nm of the bottom plate of a mim_array."""
    enclose = _edge(kit)
    return (2 * enclose + columns * nm(width) + (columns - 1) * GAP,
            2 * enclose + rows * nm(length) + (rows - 1) * GAP)


def mim_array(drawing, columns, rows, width, length, x0, y0):
    """A rows x columns array of MIM units on one met3 bottom plate under one met4 top plate.

    Returns the bottom-plate box, the top-plate box and the unit boxes."""
    kit, rules = drawing.kit, drawing.kit.RULES
    w, l = nm(width), nm(length)
    if min(w, l) < rules["capm_width"]:
        raise LayoutError(f"{drawing.name}: MIM unit {width} x {length} um is under the kit's minimum width")
    if w % kit.GRID or l % kit.GRID:
        raise LayoutError(f"{drawing.name}: MIM unit {width} x {length} um is off the {kit.GRID} nm grid")
    enclose = _edge(kit)
    units = []
    for row in range(rows):
        for column in range(columns):
            x = x0 + enclose + column * (w + GAP)
            y = y0 + enclose + row * (l + GAP)
            units.append((x, y, x + w, y + l))
    size = footprint(kit, columns, rows, width, length)
    bottom_plate = (x0, y0, x0 + size[0], y0 + size[1])
    drawing.rect("met3", bottom_plate)

    # top plates with a via3 grid inside each
    margin = rules["capm_enclose_via3"]
    for index, (ux0, uy0, ux1, uy1) in enumerate(units):
        drawing.rect("capm", (ux0, uy0, ux1, uy1))
        drawing.label("unit", "C", (ux0 + ux1) // 2, (uy0 + uy1) // 2)
        across = (ux1 - ux0 - 2 * margin - 200) // VIA_PITCH + 1
        up = (uy1 - uy0 - 2 * margin - 200) // VIA_PITCH + 1
        sx = ux0 + (ux1 - ux0 - (across - 1) * VIA_PITCH - 200) // 2
        sy = uy0 + (uy1 - uy0 - (up - 1) * VIA_PITCH - 200) // 2
        sx -= sx % kit.GRID
        sy -= sy % kit.GRID
        for i in range(across):
            for j in range(up):
                x, y = sx + i * VIA_PITCH, sy + j * VIA_PITCH
                drawing.rect("via3", (x, y, x + 200, y + 200))

    # one top plate over every unit, so no notch lies between the units
    top_plate = (units[0][0], units[0][1], units[-1][2], units[-1][3])
    drawing.rect("met4", top_plate)
    return bottom_plate, top_plate, units
