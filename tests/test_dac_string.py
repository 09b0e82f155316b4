"""DAC resistor string: layout, extraction and the tap error bench"""

import re
import shutil
import subprocess

import klayout.db as kdb
import pytest
import yaml

from conftest import CASES, KITS, ROOT, SPEC
from roic import kits
from roic.cells.resistor import nodes, poly_resistor, unit_ends
from roic.layout.draw import LayoutError
from test_amp_figures import STUDIES, one_figure, read_figures

BENCH = ROOT / "benches" / "dac_string.sp"
SIZES = yaml.safe_load(SPEC.read_text())["resistor"]

# Sheet resistance in ohm/sq, the model's narrowing of the width and shortening of the length in um, and the
# resistance of one head in ohm at a width w in um, as the models that signoff simulates write them
# (sky130_fd_pr__res_xhigh_po in the combined models, rhigh with its r3_cmc card, whose xw narrows weff again)
HAND = {
    "sky130A": {"sheet": 2000.0, "narrow": 0.056, "short": 0.0592, "head": lambda w: 188.2 / (w - 0.056 + 1.41)},
    "ihp-sg13g2": {"sheet": 1360.0, "narrow": 0.08, "short": 0.0, "head": lambda w: 80.0 / w},
}


def hand_total_kohm(kit, w, l, units=16):
    """Squares of every unit times the sheet resistance, plus two heads a unit."""
    model = HAND[kit]
    unit = model["sheet"] * (l - model["short"]) / (w - model["narrow"]) + 2 * model["head"](w)
    return units * unit / 1000


# Netlist and layout


@pytest.mark.parametrize("kit", KITS)
def test_netlist_holds_sixteen_units_and_two_dummies(builds, kit):
    size = SIZES[kit]
    text = (builds(kit) / "spice" / "poly_resistor.spice").read_text()
    units = re.findall(r"^XR(\d+) (\S+) (\S+) VSSA \S+ \S*[wW]=([\d.]+)u? \S*[lL]=([\d.]+)u? ", text, re.M)
    dummies = re.findall(r"^XRD\d+ VSSA VSSA VSSA ", text, re.M)
    print(f"{kit}: {len(units)} units, {len(dummies)} dummies")
    assert len(units) == 16 and len(dummies) == 2
    assert {(float(w), float(l)) for *_nets, w, l in units} == {(size["unit_w"], size["unit_l"])}

    # the units run from VREFN to VREFP through every tap in order
    ends = {int(index): {low, high} for index, low, high, _w, _l in units}
    names = nodes()
    assert all(ends[index] == {names[index - 1], names[index]} for index in range(1, 17))


def string_layout(builds, kit):
    """The kit module, the layout and the top cell of the built poly_resistor."""
    layout = kdb.Layout()
    layout.read(str(builds(kit) / "gds" / "poly_resistor.gds"))
    return kits.load(kit), layout, layout.cell("poly_resistor")


@pytest.mark.parametrize("kit", KITS)
def test_bodies_equal_and_on_one_pitch(builds, kit):
    module, layout, top = string_layout(builds, kit)
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*module.LAYERS["resistor"]))).merged()
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))
    sizes = {(right - left, top_ - bottom) for left, bottom, right, top_ in boxes}
    pitches = {boxes[index + 1][0] - boxes[index][0] for index in range(len(boxes) - 1)}
    print(f"{kit}: {len(boxes)} bodies of {sizes} nm on pitches {pitches} nm")
    size = SIZES[kit]
    assert len(boxes) == 18
    assert sizes == {(round(size["unit_w"] * 1000), round(size["unit_l"] * 1000))}
    assert len(pitches) == 1 and len({box[1] for box in boxes}) == 1


@pytest.mark.parametrize("kit", KITS)
def test_every_port_has_a_pin(builds, kit):
    module, layout, top = string_layout(builds, kit)
    texts = set()
    for layer in module.LABELS.values():
        index = layout.find_layer(*layer)
        if index is not None:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    print(f"{kit}: labels {sorted(texts)}")
    assert texts == set(nodes() + ["VSSA"])


def test_units_fold_at_alternate_ends():
    assert unit_ends(1) == ("VREFN", "T1")
    assert unit_ends(2) == ("T2", "T1")
    assert unit_ends(15) == ("T14", "T15")
    assert unit_ends(16) == ("VREFP", "T15")


@pytest.mark.parametrize("kit, width, accepted", [
    ("sky130A", 0.35, True), ("sky130A", 0.34, False), ("sky130A", 0.7, False), ("sky130A", 1.41, True),
    ("ihp-sg13g2", 0.5, True), ("ihp-sg13g2", 0.49, False),
])
def test_unit_width_at_the_kit_limits(kit, width, accepted):
    module = kits.load(kit)
    size = {"unit_w": width, "unit_l": 5.0}
    print(f"{kit}: a {width} um unit is {'accepted' if accepted else 'refused'}")
    if accepted:
        assert poly_resistor(module, "poly_resistor", size).device("R1").w == width
    else:
        with pytest.raises(LayoutError, match="poly_resistor"):
            poly_resistor(module, "poly_resistor", size)


def test_off_grid_length_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        poly_resistor(kits.load("sky130A"), "poly_resistor", {"unit_w": 0.69, "unit_l": 7.902})


# Extraction and simulation


@pytest.mark.parametrize("kit", KITS)
def test_extracted_string_has_every_unit(builds, kit, tmp_path):
    build = builds(kit).parents[1]
    print(f"extracting poly_resistor of {build} with {STUDIES[kit]}")
    command = ["signoff", "extract", STUDIES[kit], "poly_resistor", "-D", f"build={build}",
               "--out", str(tmp_path / "logs"), "--to", str(tmp_path / "extracted"), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
    text = (tmp_path / "extracted" / "poly_resistor.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    size = SIZES[kit]
    lengths = {float(re.search(r"l=([\d.]+)", " ".join(line)).group(1)) for line in lines}
    shorted = [line for line in lines if line[1:4] == ["VSSA"] * 3]
    print(f"  {len(lines)} resistors, {len(shorted)} tied to VSSA, lengths {lengths} um")
    assert len(lines) == 18 and len(shorted) == 2
    assert lengths == {size["unit_l"]}


@pytest.mark.parametrize("kit", STUDIES)
def test_total_matches_sheet_resistance(builds, kit, tmp_path):
    build = builds(kit).parents[1]
    print(f"running dac_string at tt on the extracted string with {STUDIES[kit]}")
    out = tmp_path / "signoff"
    command = ["signoff", "sim", STUDIES[kit], "dac_string", "--corner", "tt", "-D", f"build={build}",
               "--out", str(out), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
    total = one_figure(read_figures(out / "spec" / "values.csv"), "dac_total")
    size = SIZES[kit]
    hand = hand_total_kohm(kit, size["unit_w"], size["unit_l"])
    print(f"  total_kohm = {total:.2f}, hand {hand:.2f}, one unit fewer {hand * 15 / 16:.2f}")
    assert total == pytest.approx(hand, rel=0.02)


# Tap error of the bench on stand-in strings of ideal resistors


def tap_errors(values):
    """Worst error of the taps of a string of the given unit values, in sixteenths of the span."""
    total = sum(values)
    return max(abs(16 * sum(values[:tap]) / total - tap) for tap in range(1, 16))


def run_bench(tmp_path, values=None, standin=None):
    """Run the bench with ngspice on a stand-in poly_resistor and return what it prints, by name."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if standin is None:
        names = nodes()
        lines = [f".subckt poly_resistor {' '.join(names)} VSSA"]
        lines += [f"R{index} {names[index - 1]} {names[index]} {value}" for index, value in enumerate(values, 1)]
        standin = "\n".join(lines + [".ends"])
    title, rest = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text(f"{title}\n{standin}\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_even_string_has_no_tap_error(tmp_path):
    _result, figures = run_bench(tmp_path, [25e3] * 16)
    print(f"even string: {figures}")
    assert figures["tap_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["total_kohm"] == pytest.approx(400)


@pytest.mark.parametrize("where", ["low", "high"])
def test_worst_tap_is_taken_in_both_orders(tmp_path, where):
    values = [25e3] * 16
    big, small = (0, 15) if where == "low" else (15, 0)
    values[big] *= 1.03
    values[small] *= 0.99
    _result, figures = run_bench(tmp_path, values)
    print(f"larger error at the {where} end: tap_error_lsb = {figures['tap_error_lsb']:.6f}, hand {tap_errors(values):.6f}")
    assert figures["tap_error_lsb"] == pytest.approx(tap_errors(values), rel=1e-4)


def test_error_just_past_the_row_limit(tmp_path):
    values = [25e3] * 16
    values[0] *= 1.108
    _result, figures = run_bench(tmp_path, values)
    print(f"first unit 10.8 percent high: tap_error_lsb = {figures['tap_error_lsb']:.5f}")
    assert 0.1 < figures["tap_error_lsb"] < 0.101


def test_string_without_a_tap_fails(tmp_path):
    text = (CASES / "dac_string_no_tap.spice").read_text()
    result, figures = run_bench(tmp_path, standin=text)
    print(f"string with T8 missing: exit {result.returncode}, figures {figures}")
    assert "tap_error_lsb" not in figures
