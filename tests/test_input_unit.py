"""Input unit: ports, switches, gap logic and the gap testbench"""

import re
import subprocess

import pytest
import yaml

from conftest import KITS, ROOT, SPEC
from roic import kits
from roic.cells.input_unit import FANOUT, GENERATORS, PORTS
from roic.rules import arrays, guard_ring
from test_integrator import instances, subcircuits

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) [Ww]=([\d.]+)u? [Ll]=([\d.]+)u? \S+ m=(\d+)$")

# switch instances of input_unit: cell and nets in the cell's port order
SWITCHES = {
    "PAIR": ("switch_pair", ["LINE_S", "LINE_CDS", "SUM", "JOIN_S", "JOIN_CDS", "VDDA", "VSSA"]),
    "PARKS": ("switch_line", ["LINE_S", "VCOM", "PARK_S", "VDDA", "VSSA"]),
    "PARKCDS": ("switch_line", ["LINE_CDS", "VCOM", "PARK_CDS", "VDDA", "VSSA"]),
    "PARKB": ("switch_line", ["LINE_B", "VCOM", "PARK_BC", "VDDA", "VSSA"]),
    "PARKC": ("switch_line", ["LINE_C", "VCOM", "PARK_BC", "VDDA", "VSSA"]),
    "JOINB": ("switch_line", ["LINE_B", "SUM", "JOIN_BC", "VDDA", "VSSA"]),
    "JOINC": ("switch_line", ["LINE_C", "SUM", "JOIN_BC", "VDDA", "VSSA"]),
}

# nets (drain, gate, source, body) of the two gates of switch_pair and of their dummies
PAIR_NETS = {
    "MN1": ("B", "PHI1", "A1", "VSSA"), "MN2": ("B", "PHI2", "A2", "VSSA"),
    "MN1DA": ("A1", "VSSA", "A1", "VSSA"), "MN2DA": ("A2", "VSSA", "A2", "VSSA"),
    "MN1DB": ("B", "VSSA", "B", "VSSA"), "MN2DB": ("B", "VSSA", "B", "VSSA"),
    "MP1": ("B", "PHI1_B", "A1", "VDDA"), "MP2": ("B", "PHI2_B", "A2", "VDDA"),
    "MP1DA": ("A1", "PHI1", "A1", "VDDA"), "MP2DA": ("A2", "PHI2", "A2", "VDDA"),
    "MP1DB": ("B", "PHI1", "B", "VDDA"), "MP2DB": ("B", "PHI2", "B", "VDDA"),
    "MN1I": ("PHI1_B", "PHI1", "VSSA", "VSSA"), "MP1I": ("PHI1_B", "PHI1", "VDDA", "VDDA"),
}


def netlist(builds, kit, cell):
    return subcircuits((builds(kit) / "spice" / f"{cell}.spice").read_text())[cell]


def devices(lines, kit):
    """[(name, kind, drain, gate, source, w, l, m)] of the transistor lines of a subcircuit."""
    kinds = {model: kind for kind, model in kits.load(kit).MODELS.items()}
    found = []
    for line in lines:
        match = DEVICE.match(line)
        if match and match[6] in kinds:
            found.append((match[1], kinds[match[6]], match[2], match[3], match[4], float(match[7]), float(match[8]),
                          int(match[9])))
    return found


def level(net, values, found):
    """Level of a net driven by static CMOS: 1 when a conducting path reaches VDDA, 0 when one reaches VSSA."""
    reached, frontier = {net}, [net]
    while frontier:
        node = frontier.pop()
        for _name, kind, drain, gate, source, *_size in found:
            on = values.get(gate) == (1 if kind == "nmos" else 0)
            if on and node in (drain, source):
                other = source if node == drain else drain
                if other not in reached:
                    reached.add(other)
                    if other not in ("VDDA", "VSSA"):
                        frontier.append(other)
    up, down = "VDDA" in reached, "VSSA" in reached
    if up == down:
        raise AssertionError(f"{net} is {'driven both ways' if up else 'floating'} with {values}")
    return 1 if up else 0


@pytest.mark.parametrize("kit", KITS)
def test_ports_in_order(builds, kit):
    ports, _lines = netlist(builds, kit, "input_unit")
    print(f"{kit} input_unit ports: {' '.join(ports)}")
    assert ports == PORTS
    assert PORTS == ["VDDA", "VSSA", "VCOM", "SUM", "LINE_S", "LINE_CDS", "LINE_B", "LINE_C",
                     "PHI_SIG", "PHI_REF", "PHI_BC"]


@pytest.mark.parametrize("kit", KITS)
def test_switches_on_their_nets(builds, kit):
    _ports, lines = netlist(builds, kit, "input_unit")
    found = instances(lines)
    print(f"{kit} input_unit instances: {', '.join(sorted(found))}")
    assert found == {name: (nets, cell) for name, (cell, nets) in SWITCHES.items()}


@pytest.mark.parametrize("kit", KITS)
def test_pair_devices_share_nets_and_sizes(builds, kit):
    ports, lines = netlist(builds, kit, "switch_pair")
    assert ports == ["A1", "A2", "B", "PHI1", "PHI2", "VDDA", "VSSA"]
    found = {name: (kind, (drain, gate, source), w, l, m) for name, kind, drain, gate, source, w, l, m in devices(lines, kit)}
    for name, nets in PAIR_NETS.items():
        assert found[name][1] == nets[:3], f"switch_pair {name} has nets {found[name][1]}"

    # both gates the size of switch_line, each dummy half of its gate
    line = {name: (w, l, m) for name, _kind, *_nets, w, l, m in devices(netlist(builds, kit, "switch_line")[1], kit)}
    for main in ("MN", "MP"):
        assert found[f"{main}1"][2:] == found[f"{main}2"][2:] == line[main]
        for index in (1, 2):
            for side in ("DA", "DB"):
                _kind, _nets, w, l, m = found[f"{main}{index}{side}"]
                assert (w, l, 2 * m) == line[main]
        print(f"{kit} switch_pair {main}1 and {main}2: {line[main][2]} fingers of {line[main][0]} x {line[main][1]} um")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("suffix, control", GENERATORS)
@pytest.mark.parametrize("before, after", [(0, 1), (1, 0)])
def test_gap_logic_breaks_before_it_makes(builds, kit, suffix, control, before, after):
    _ports, lines = netlist(builds, kit, "input_unit")
    found = devices(lines, kit)
    chain = [f"{net}_{suffix}" for net in ("PHI_B", "LATE", "LATE_B", "LATER")]
    join, park = f"JOIN_{suffix}", f"PARK_{suffix}"

    # settled before the edge
    values = {"VDDA": 1, "VSSA": 0, control: before}
    for net in chain + [join, park]:
        values[net] = level(net, values, found)
    assert (values[join], values[park]) == (before, 1 - before)

    # the edge has passed the first inverter only: both switches are open
    values[control] = after
    values[chain[0]] = level(chain[0], values, found)
    gap = (level(join, values, found), level(park, values, found))
    print(f"{kit} {control} {before} to {after}: JOIN_{suffix} and PARK_{suffix} are {gap} during the gap")
    assert gap == (0, 0)

    # settled after the edge
    for net in chain + [join, park]:
        values[net] = level(net, values, found)
    assert (values[join], values[park]) == (after, 1 - after)


@pytest.mark.parametrize("kit", KITS)
def test_delay_inverters_are_the_long_devices(builds, kit):
    delay = yaml.safe_load(SPEC.read_text())["input_unit"][kit]["delay"]
    _ports, lines = netlist(builds, kit, "input_unit")
    for name, kind, drain, _gate, _source, w, l, m in devices(lines, kit):
        slow = re.sub(r"_(S|CDS|BC)$", "", drain) in ("LATE", "LATE_B")
        expected = (delay[f"{kind}_w"], delay[f"{kind}_l"])
        assert ((w, l) == expected) == slow, f"{name} drives {drain} with {w} x {l} um"

        # the NOR gates of PHI_BC drive two switches of each kind, so their devices are twice as wide
        suffix = name.rsplit("_", 1)[1]
        nor = name[2:].startswith(("JOIN", "PARK"))
        assert m == (2 * FANOUT[suffix] if nor else 2), f"{name} has {m} fingers"


@pytest.mark.parametrize("kit", KITS)
def test_cell_is_built_and_ringed(builds, kit):
    folder = builds(kit)
    gds = folder / "gds" / "input_unit.gds"
    results = guard_ring.check_gds(gds, kits.load(kit))
    count, problems = results["input_unit"]
    print(f"{kit} input_unit: {count} devices, {len(problems)} outside their rings")
    assert not problems and count == 544
    report = (folder / "report.txt").read_text()
    assert re.search(r"^\s*input_unit: .* [\d.]+ x [\d.]+ um$", report, re.M)


@pytest.mark.parametrize("kit", KITS)
def test_pair_shares_one_centroid(builds, kit):
    results = arrays.check_gds(builds(kit) / "gds" / "switch_pair.gds", kit)
    for half in ("switch_pair_nmos", "switch_pair_pmos"):
        print(f"{kit} {half}: {results[half] or 'full grid, one centroid'}")
        assert results[half] == []


# Stand-in for the gap testbench: each JOIN follows its control through an ideal delay as it rises, and each
# PARK as it falls, so the gap of a line is exactly the JOIN delay on a rising control and the PARK delay on a
# falling one.
DECK = ROOT / "benches" / "input_gap.sp"


def stand_in(delays, stuck=()):
    lines = [f".subckt input_unit {' '.join(PORTS)}"]
    for suffix, control in GENERATORS:
        rise, fall = delays[suffix]
        lines += [
            f"TJ{suffix} {control} 0 JLATE_{suffix} 0 z0=50 td={rise}n",
            f"RJ{suffix} JLATE_{suffix} 0 50",
            f"TP{suffix} {control} 0 PLATE_{suffix} 0 z0=50 td={fall}n",
            f"RP{suffix} PLATE_{suffix} 0 50",
            f"BJ{suffix} JOIN_{suffix} 0 v=" + ("0" if suffix in stuck else f"min(v({control}), v(JLATE_{suffix}))"),
            f"BP{suffix} PARK_{suffix} 0 v=v(VDDA)-max(v({control}), v(PLATE_{suffix}))",
        ]
    # keep the summing node defined, which the switches of the real cell do
    return lines + ["RSUM SUM VCOM 1g", ".ends"]


class FigureMissing(Exception):
    pass


def gap_figures(output):
    """gap_ns and longest_ns as the deck printed them."""
    found = dict(re.findall(r"^(gap_ns|longest_ns)\s*=\s*(\S+)$", output, re.M))
    if set(found) != {"gap_ns", "longest_ns"}:
        raise FigureMissing(f"the deck printed {sorted(found) or 'no figure'}")
    return {name: float(value) for name, value in found.items()}


def run_deck(tmp_path, delays, stuck=()):
    title, *body = DECK.read_text().splitlines()
    deck = tmp_path / "input_gap.sp"
    deck.write_text("\n".join([title, ".param vdd=3.3", *stand_in(delays, stuck), *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print("\n".join(line for line in output.splitlines() if "_ns" in line or "failed" in line))
    return output


GAP_CASES = {
    "signal falling shortest": ({"S": (6.0, 5.1), "CDS": (7.0, 8.0), "BC": (9.0, 10.0)}, 5.1, 10.0),
    "blind rising shortest": ({"S": (8.0, 9.0), "CDS": (8.5, 7.5), "BC": (4.9, 7.0)}, 4.9, 9.0),
    "reference rising shortest": ({"S": (30.1, 12.0), "CDS": (5.3, 14.0), "BC": (12.0, 11.0)}, 5.3, 30.1),
}


@pytest.mark.parametrize("case", GAP_CASES)
def test_deck_reads_the_shortest_gap(tmp_path, case):
    delays, shortest, longest = GAP_CASES[case]
    figures = gap_figures(run_deck(tmp_path, delays))
    print(f"{case}: gap_ns {figures['gap_ns']:.3f} against {shortest}, longest_ns {figures['longest_ns']:.3f} against {longest}")
    assert figures["gap_ns"] == pytest.approx(shortest, abs=0.02)
    assert figures["longest_ns"] == pytest.approx(longest, abs=0.02)


def test_deck_without_a_join_edge_prints_no_gap(tmp_path):
    output = run_deck(tmp_path, {"S": (6.0, 6.0), "CDS": (6.0, 6.0), "BC": (6.0, 6.0)}, stuck=("BC",))
    assert "bc_join_rise when" in output and "failed" in output
    with pytest.raises(FigureMissing):
        gap_figures(output)
