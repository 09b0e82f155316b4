"""Netlist and layout from one description"""

import re

import klayout.db as kdb

from conftest import SPEC, run_roic
from roic.kits import sky130


def diffusion_heights(gds, cell):
    """Heights in nm of the merged diffusion regions of one cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"]))).merged()
    return {round(polygon.bbox().height() * layout.dbu * 1000) for polygon in region.each()}


def pair_widths(spice):
    return set(re.findall(r"^XM[12] .* W=([\d.]+) ", spice.read_text(), re.M))


def test_one_size_reaches_netlist_and_layout(default_build, tmp_path):
    print("default input pair: finger width 0.55 um")
    assert pair_widths(default_build / "spice" / "diff_pair.spice") == {"0.55"}
    assert 550 in diffusion_heights(default_build / "gds" / "diff_pair.gds", "diff_pair")

    # change the finger width once, in the spec
    text = SPEC.read_text()
    changed = text.replace("input_pair: {finger_w: 0.55,", "input_pair: {finger_w: 0.8,")
    assert changed != text
    spec = tmp_path / "column.yaml"
    spec.write_text(changed)
    print("building with a 0.8 um input pair finger")
    result = run_roic("build", "--kit", "sky130A", "--spec", spec, "--split", 2, "--out", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    built = tmp_path / "build" / "sky130A" / "n2"

    for name in ("diff_pair", "amp"):
        assert pair_widths(built / "spice" / f"{name}.spice") == {"0.8"}
        heights = diffusion_heights(built / "gds" / f"{name}.gds", "diff_pair")
        print(f"  {name}: diffusion heights {sorted(heights)} nm")
        assert 800 in heights and 550 not in heights
