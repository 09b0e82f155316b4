"""Library build"""

from pathlib import Path

from .cells.amp import amp
from .cells.capacitors import capacitor_cells, split_units
from .cells.integrator import integrator_cells
from .cells.primitives import current_mirror, diff_pair
from .cells.resistor import poly_resistor
from .cells.switch import switch, without_dummies


def cells(kit, spec, split):
    """Every cell built so far, by name."""
    sizes = spec["amp"][kit.NAME]
    bias = current_mirror(kit, "current_mirror", "nmos", sizes["bias_mirror"])
    pair = diff_pair(kit, "diff_pair", sizes["input_pair"])
    amplifier = amp(kit, "amp", sizes, split_units(spec, split), parts={"current_mirror": bias, "diff_pair": pair})
    switches = [switch(kit, name, size) for name, size in spec["switches"][kit.NAME].items()]
    string = poly_resistor(kit, "poly_resistor", spec["resistor"][kit.NAME])
    built = {cell.name: cell for cell in (bias, pair, amplifier, *switches, *capacitor_cells(kit, spec), string)}
    built |= integrator_cells(kit, spec, built)
    return built


def build(kit, spec, split, folder):
    """Write the netlist, GDS and build report of every cell under folder; return the written paths."""
    folder = Path(folder)
    built = cells(kit, spec, split)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    if kit.KLAYOUT_LVS:
        (folder / "lvs").mkdir(parents=True, exist_ok=True)
    written = []
    for name, cell in built.items():
        spice = folder / "spice" / f"{name}.spice"
        spice.write_text(cell.netlist(kit))
        gds = folder / "gds" / f"{name}.gds"
        cell.drawing.write_gds(gds)
        written += [spice, gds]

        # netlist in the form that the kit's KLayout LVS deck reads
        if kit.KLAYOUT_LVS:
            lvs = folder / "lvs" / f"{name}.spice"
            lvs.write_text(cell.netlist(kit, lvs=True))
            written.append(lvs)

    # schematic of the line switch without its dummies, for the charge-injection bench; it has no layout
    if "switch_line" in built:
        bare = without_dummies(built["switch_line"], "switch_line_nodummy")
        spice = folder / "spice" / f"{bare.name}.spice"
        spice.write_text(bare.netlist(kit))
        written.append(spice)

    # report what was drawn and how
    lines = [f"roic build report: kit {kit.NAME}, N = {split}", ""]
    lines.append("MOS units and end dummies are laygo2 templates placed on laygo2 placement grids, and the second-metal")
    lines.append("tracks and their vias follow laygo2 routing grids. Guard rings, tap strips, MIM arrays, resistor units,")
    lines.append("the first-metal stubs from the contacts to the tracks, the block-level trunks and the via stacks follow")
    lines.append("no grid. They are plain rectangles that each cell keeps beside its laygo2 database, because a laygo2")
    lines.append("shape costs most of a build, and they are written to GDS with it through klayout.db.")
    lines.append("")
    for name, cell in built.items():
        lines.append(f"{name}:")
        lines += [f"  {note}" for note in dict.fromkeys(cell.notes)]
    report = folder / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    written.append(report)
    return written
