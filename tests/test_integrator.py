"""Integrator netlists and the Miller trim"""

import copy
import re

import pytest
import yaml

from conftest import KITS, SPEC
from roic import kits, spec
from roic.cells.integrator import PLAIN_PORTS, PORTS, trim_ratio, trim_unit
from roic.layout.mim import unit_capacitance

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
    "MIL": ("X", "X1", "PHI_MIL", "switch_reset"),
}

# k of the Miller trim for 20 uS and 2 pF lines over 8 us, worked out by hand
HAND_K = {2: 20.5 / 20.25, 4: 21.0 / 20.25, 8: 22.0 / 20.25}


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
        assert found[name] == ([a, b, phase, "VDDA", "VSSA"], cell), f"{name} is {found[name]}"
    assert set(found) == set(expected) | {"AMP", "CINT"}

    # amplifier inputs and outputs, capacitor plates
    amp_ports = cells[f"amp_n{split}"][0]
    amp_nets = dict(zip(amp_ports, found["AMP"][0]))
    assert {amp_nets[port] for port in ("INP", "INN", "OUT")} == {"VCOM", "SUM", "OUT"}
    assert (amp_nets["INP"], amp_nets["INN"]) == ("VCOM", "SUM")
    cint_nets = dict(zip(cells[f"cint_n{split}"][0], found["CINT"][0]))
    assert cint_nets["SUM"] == "SUM" and cint_nets["B2"] == "FB"
    if split > 1:
        assert (amp_nets["X"], amp_nets["X1"]) == ("X", "X1")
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


# The SG13G2 trim at N = 2 would need two units of 3.2 fF, and the smallest unit that holds a top via is
# 7.2 fF, which overshoots further than no trim, so CM1/CM2 stays at 1.000 against 1.0123.
TRIMMED = [pytest.param(kit, split, marks=pytest.mark.xfail(
    strict=True, reason="no SG13G2 trim unit is small enough at N = 2; CM1/CM2 = 1.000 against 1.0123"))
    if (kit, split) == ("ihp-sg13g2", 2) else (kit, split) for kit in KITS for split in SPLITS]


@pytest.mark.parametrize("kit, split", TRIMMED)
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
    ratio = total["CM1"] / total["CM2"]
    target = (split - 1) * HAND_K[split]
    print(f"{kit} N = {split}: CM1/CM2 = {ratio:.4f} from the netlist, (N - 1) k = {target:.4f} by hand")
    assert ratio == pytest.approx(target, rel=0.005)


@pytest.mark.parametrize("split", (2, 4, 8))
def test_trim_ratio_matches_the_hand_value(split):
    value = trim_ratio(kits.load("sky130A"), spec.load(SPEC, "sky130A"), split)
    print(f"N = {split}: (N - 1) k = {value:.5f}, by hand {(split - 1) * HAND_K[split]:.5f}")
    assert value == pytest.approx((split - 1) * HAND_K[split], rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_no_trim_without_lines(kit):
    data = copy.deepcopy(yaml.safe_load(SPEC.read_text()))
    data["operating_point"]["line_pf"] = 0.0
    trim, ratio = trim_unit(kits.load(kit), data, 2)
    print(f"{kit} N = 2 with no line capacitance: trim {trim}, CM1/CM2 = {ratio}")
    assert trim is None and ratio == 1.0


@pytest.mark.parametrize("kit", KITS)
def test_trim_grows_with_the_line(kit):
    data = copy.deepcopy(yaml.safe_load(SPEC.read_text()))
    areas = []
    for line in (2.0, 4.0):
        data["operating_point"]["line_pf"] = line
        (w, l), _ratio = trim_unit(kits.load(kit), data, 8)
        areas.append(w * l)
    print(f"{kit} N = 8: trim unit area {areas[0]:.2f} um2 at 2 pF and {areas[1]:.2f} um2 at 4 pF")
    assert areas[1] > areas[0]
