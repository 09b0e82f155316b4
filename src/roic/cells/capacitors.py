"""Integrating and hold capacitor arrays"""

from ..layout.mim import mim_array
from ..spec import SPLITS

CINT_PORTS = ["SUM", "B1", "B2", "VSSA"]
SPLIT_CINT_PORTS = ["SUM", "T1", "B1", "B2", "VSSA"]
CHOLD_PORTS = ["RS_TOP", "RS_BOT", "SS_TOP", "SS_BOT", "VSSA"]


def split_units(spec, split):
    """C1 and C2 unit counts at N = split."""
    return spec["capacitors"]["split"][f"n{split}"]


def cint(kit, spec, split):
    """C1 and C2 of the integrator at N = split. C2's top plate is SUM and C1's is T1, so the integrator can
    park C1 with both plates on VCOM; at N = 1 C1 is declared empty and the cell has no T1."""
    size = spec["capacitors"][kit.NAME]["cint"]
    first, second = split_units(spec, split)
    top, ports = ("T1", SPLIT_CINT_PORTS) if first else ("SUM", CINT_PORTS)
    capacitors = [("C1", first, top, "B1"), ("C2", second, "SUM", "B2")]
    return mim_array(kit, f"cint_n{split}", size["unit_w"], size["unit_l"], size["columns"], size["rows"],
                     capacitors, ports=ports)


def chold(kit, spec):
    """C_RS and C_SS of the sample and hold, interleaved, each with its own top and bottom plate."""
    size = spec["capacitors"][kit.NAME]["chold"]
    half = size["columns"] * size["rows"] // 2
    capacitors = [("CRS", half, "RS_TOP", "RS_BOT"), ("CSS", half, "SS_TOP", "SS_BOT")]
    return mim_array(kit, "chold", size["unit_w"], size["unit_l"], size["columns"], size["rows"], capacitors,
                     ports=CHOLD_PORTS)


def capacitor_cells(kit, spec):
    """Every capacitor array cell, the same in every build."""
    return [cint(kit, spec, split) for split in SPLITS] + [chold(kit, spec)]
