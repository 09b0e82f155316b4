"""Integrator netlists and the Miller trim"""

import copy
import re
import subprocess

import pytest
import yaml

from conftest import KITS, ROOT, SPEC
from roic import kits, spec
from roic.cells.integrator import PLAIN_PORTS, PORTS, STRAY_FF, trim_ratio, trim_unit
from roic.layout.mim import unit_capacitance
from test_amp_figures import FigureError, read_figures
from test_mim import STUDIES

SPLITS = (1, 2, 4, 8)
INSTANCE = re.compile(r"^X(\S+) (.*) (\S+)$")
MIM = re.compile(r"^X(\S+) (\S+) (\S+) \S+ [Ww]=([\d.]+)u? [Ll]=([\d.]+)u? m=(\d+)$", re.M)

# switches of the integrator at N >= 2: (A, B, PHI, cell)
SWITCHES = {
    "RST": ("SUM", "FB", "PHI_RST", "switch_reset"),
    "C1T": ("SUM", "T1", "PHI_C1", "switch_reset"),
    "C1B": ("FB", "B1", "PHI_C1", "switch_reset"),
    "PKT": ("T1", "VCOM", "PHI_C1", "switch_park"),
    "PKB": ("B1", "VCOM", "PHI_C1", "switch_park"),
    "MIL": ("XM", "X1", "PHI_MIL", "switch_miller"),
}

# k = (G + N C_S/T_INT)/(G + C_S/T_INT) by hand, G = 20 uS, C_S = 2 pF of line and the node of each kit:
# 3.28 pF on SKY130 gives C_S/T_INT = 0.66 uS and 3.59 pF on SG13G2 0.69875 uS
HAND_K = {
    "sky130A": {2: 21.32 / 20.66, 4: 22.64 / 20.66, 8: 25.28 / 20.66},
    "ihp-sg13g2": {2: 21.3975 / 20.69875, 4: 22.795 / 20.69875, 8: 25.59 / 20.69875},
}


def subcircuits(text):
    """{name: (ports, lines)} of every subcircuit in a netlist."""
    found = {}
    for block in re.findall(r"^\.subckt (.*?)^\.ends", text, re.M | re.S):
        lines = block.strip().splitlines()
        header = lines[0].split()
        found[header[0]] = (header[1:], lines[1:])
    return found


def instances(lines):
    """{instance: (nets, cell)} of the instance lines of a subcircuit."""
    found = {}
    for line in lines:
        match = INSTANCE.match(line)
        if match and "=" not in line:
            found[match[1]] = (match[2].split(), match[3])
    return found


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", SPLITS)
def test_ports_and_switches(builds, kit, split):
    text = (builds(kit) / "spice" / f"integrator_n{split}.spice").read_text()
    cells = subcircuits(text)
    ports, lines = cells[f"integrator_n{split}"]
    print(f"{kit} integrator_n{split}: {' '.join(ports)}")
    assert ports == (PORTS if split > 1 else PLAIN_PORTS)
    found = instances(lines)
    expected = SWITCHES if split > 1 else {"RST": SWITCHES["RST"]}
    for name, (a, b, phase, cell) in expected.items():
        extra = ["MILB"] if name == "MIL" else []
        assert found[name] == ([a, b, phase, "VDDA", "VSSA", *extra], cell), f"{name} is {found[name]}"
    assert set(found) == set(expected) | {"AMP", "CINT"} | ({"COMP"} if split > 1 else set())

    # Miller compensation: a PMOS with source and drain on XM, its gate on the Miller switch's PHI_B
    if split > 1:
        comp = dict(zip(cells[f"comp_n{split}"][0], found["COMP"][0]))
        assert found["COMP"][1] == f"comp_n{split}"
        assert (comp["XM"], comp["MILB"], comp["VDDA"]) == ("XM", "MILB", "VDDA")
        assert any(line.split()[1:5] == ["XM", "MILB", "XM", "VDDA"] for line in cells[f"comp_n{split}"][1])

    # amplifier inputs and outputs, capacitor plates
    amp_ports = cells[f"amp_n{split}"][0]
    amp_nets = dict(zip(amp_ports, found["AMP"][0]))
    assert {amp_nets[port] for port in ("INP", "INN", "OUT")} == {"VCOM", "SUM", "OUT"}
    assert (amp_nets["INP"], amp_nets["INN"]) == ("VCOM", "SUM")
    cint_nets = dict(zip(cells[f"cint_n{split}"][0], found["CINT"][0]))
    assert cint_nets["SUM"] == "SUM" and cint_nets["B2"] == "FB"

    # nulling resistor from the first-stage output X to the Miller node XM, its gate on VSSA
    amp_lines = instances(cells[f"amp_n{split}"][1])
    zero = dict(zip(cells["miller_resistor"][0], amp_lines["RZ"][0]))
    assert (zero["A"], zero["B"], zero["VSSA"]) == ("X", "XM", "VSSA")
    if split > 1:
        assert (amp_nets["XM"], amp_nets["X1"]) == ("XM", "X1")
        assert (cint_nets["T1"], cint_nets["B1"]) == ("T1", "B1")


@pytest.mark.parametrize("kit", KITS)
def test_c1_has_its_own_top_plate(builds, kit):
    cells = subcircuits((builds(kit) / "spice" / "integrator_n2.spice").read_text())
    ports, lines = cells["cint_n2"]
    devices = {match[0]: match[1:3] for match in MIM.findall("\n".join(lines))}
    print(f"{kit} cint_n2 {ports}: {devices}")
    assert devices["C1"] == ("T1", "B1") and devices["C2"] == ("SUM", "B2")
    single = subcircuits((builds(kit) / "spice" / "cint_n1.spice").read_text())["cint_n1"][0]
    assert "T1" not in single


@pytest.mark.parametrize("kit", KITS)
def test_park_switch_closes_while_phi_is_low(builds, kit):
    _ports, lines = subcircuits((builds(kit) / "spice" / "switch_park.spice").read_text())["switch_park"]
    gates = {line.split()[0]: line.split()[2] for line in lines}
    print(f"{kit} switch_park gates: MN {gates['XMN']}, MP {gates['XMP']}, MNI {gates['XMNI']}")
    assert (gates["XMN"], gates["XMP"], gates["XMNI"]) == ("PHI_B", "PHI", "PHI")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", SPLITS)
def test_miller_sections_are_trimmed(builds, kit, split):
    module = kits.load(kit)
    text = (builds(kit) / "spice" / f"integrator_n{split}.spice").read_text()
    total = {"CM1": 0.0, "CM2": 0.0}
    for name, _top, _bottom, w, l, m in MIM.findall(text):
        device = "CM1" if name in ("CM1", "CMT") else name
        if device in total:
            total[device] += int(m) * unit_capacitance(module, float(w), float(l))
    if split == 1:
        assert total["CM1"] == 0.0
        return
    wanted = (split * HAND_K[kit][split] - 1) * total["CM2"] + STRAY_FF[kit][split]
    print(f"{kit} N = {split}: CM1 + CMT = {total['CM1']:.1f} fF from the netlist, "
          f"(N k - 1) CM2 + strays = {wanted:.1f} fF by hand")
    assert total["CM1"] == pytest.approx(wanted, rel=0.005)


# Effective split of the extracted cells, from the miller_split study benches
SPLIT_LIMIT = 1.0  # percent


def split_errors(figures, targets):
    """Error in percent of the effective CM1/CM2 against its target N k - 1, one figure for each split."""
    errors = {}
    for split in (2, 4, 8):
        values = figures.get(f"miller_split_n{split}", [])
        if len(values) != 1:
            raise FigureError(f"{len(values)} miller_split_n{split} figures, not 1")
        errors[split] = 100 * (values[0] / targets[split] - 1)
    return errors


def split_problems(figures, targets):
    """Errors of the effective CM1/CM2 beyond SPLIT_LIMIT."""
    return [f"N = {split}: CM1/CM2 {error:+.3f} percent off N k - 1"
            for split, error in split_errors(figures, targets).items() if abs(error) > SPLIT_LIMIT]


@pytest.mark.parametrize("kit", KITS)
def test_effective_split_of_the_extracted_cells(builds, kit, tmp_path):
    build_root = builds(kit).parents[1]
    out = tmp_path / "signoff"
    benches = ["miller_split_n2", "miller_split_n4", "miller_split_n8"]
    command = ["signoff", "sim", STUDIES[kit], *benches, "--corner", "tt", "-D", f"build={build_root}",
               "--out", str(out), "-j", "2"]
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
    figures = read_figures(out / "spec" / "values.csv")
    targets = {split: trim_ratio(kits.load(kit), spec.load(SPEC, kit), split) for split in (2, 4, 8)}
    for split, error in split_errors(figures, targets).items():
        print(f"  integrator_n{split}: CM1/CM2 {error:+.3f} percent off N k - 1 = {targets[split]:.4f}")
    assert split_problems(figures, targets) == []


TARGETS = {2: 1.06, 4: 3.38, 8: 8.79}


@pytest.mark.parametrize("error", [-1.01, 1.01])
def test_split_just_past_the_limit_is_caught(error):
    figures = {"miller_split_n2": [1.06], "miller_split_n4": [3.38 * (1 + error / 100)],
               "miller_split_n8": [8.79 * 1.0099]}
    assert split_problems(figures, TARGETS) == [f"N = 4: CM1/CM2 {error:+.3f} percent off N k - 1"]


def test_missing_split_figure_fails():
    with pytest.raises(FigureError):
        split_problems({"miller_split_n2": [1.06], "miller_split_n8": [8.79]}, TARGETS)
    with pytest.raises(FigureError):
        split_problems({"miller_split_n2": [1.06], "miller_split_n4": [3.38, 3.4], "miller_split_n8": [8.79]}, TARGETS)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("split", (2, 4, 8))
def test_trim_ratio_matches_the_hand_value(kit, split):
    value = trim_ratio(kits.load(kit), spec.load(SPEC, kit), split)
    print(f"{kit} N = {split}: N k - 1 = {value:.5f}, by hand {split * HAND_K[kit][split] - 1:.5f}")
    assert value == pytest.approx(split * HAND_K[kit][split] - 1, rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_no_trim_without_lines_or_strays(kit, monkeypatch):
    monkeypatch.setitem(STRAY_FF, kit, {2: 0.0, 4: 0.0, 8: 0.0})
    data = copy.deepcopy(yaml.safe_load(SPEC.read_text()))
    data["operating_point"]["line_pf"] = 0.0
    data["summing_node"][kit]["node_pf"] = 0.0
    trim, ratio = trim_unit(kits.load(kit), data, 2)
    print(f"{kit} N = 2 with no line capacitance and no strays: trim {trim}, CM1/CM2 = {ratio}")
    assert trim is None and ratio == 1.0


@pytest.mark.parametrize("kit", KITS)
def test_trim_grows_with_the_line(kit):
    data = copy.deepcopy(yaml.safe_load(SPEC.read_text()))
    areas = []
    for line in (2.0, 4.0):
        data["operating_point"]["line_pf"] = line
        (w, l, units), _ratio = trim_unit(kits.load(kit), data, 8)
        areas.append(w * l * units)
    print(f"{kit} N = 8: trim unit area {areas[0]:.2f} um2 at 2 pF and {areas[1]:.2f} um2 at 4 pF")
    assert areas[1] > areas[0]
