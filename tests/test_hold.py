"""Hold cell: netlist, layout and tracking time constant"""

import math
import re
import subprocess

import klayout.db as kdb
import pytest
import yaml

from conftest import KITS, ROOT, SPEC
from roic import kits
from roic.model import (HOLD_TAU_LIMIT, ModelError, hold_tau, hold_tau_problems, tracking_mismatch,
                        worst_hold_tau)
from roic.rules.guard_ring import check_gds
from test_input_unit import devices, level
from test_integrator import instances, subcircuits
from test_klayout_lvs import line_of, run_stage
from test_mim import STUDIES

PORTS = "VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT PHI_TR PHI_SR PHI_TS PHI_SS".split()

# switches of the cell: (A, B, PHI), every one a switch_sample
SWITCHES = {
    "TR": ("RS_TOP", "VCOM", "PHI_TR"),
    "SR": ("RS_BOT", "OUT", "PHI_SR"),
    "TS": ("SS_TOP", "VCOM", "PHI_TS"),
    "SS": ("SS_BOT", "OUT", "PHI_SS"),
}


@pytest.mark.parametrize("kit", KITS)
def test_ports_and_switches(builds, kit):
    cells = subcircuits((builds(kit) / "spice" / "hold.spice").read_text())
    ports, lines = cells["hold"]
    print(f"{kit} hold: {' '.join(ports)}")
    assert ports == PORTS
    found = instances(lines)
    for name, (a, b, phase) in SWITCHES.items():
        print(f"  {name}: {' '.join(found[name][0])} {found[name][1]}")
        assert found[name] == ([a, b, phase, "VDDA", "VSSA"], "switch_sample")
    assert dict(zip(cells["chold"][0], found["CHOLD"][0])) == {
        "RS_TOP": "RS_TOP", "RS_BOT": "RS_BOT", "SS_TOP": "SS_TOP", "SS_BOT": "SS_BOT", "VSSA": "VSSA"}
    assert set(found) == set(SWITCHES) | {"CHOLD"}


# clear of each capacitor: its devices' nets (drain, gate, source) and its controls and bottom plate
def clear_nets(suffix, top, bottom, plate):
    inverted, cleared, middle = f"{top}_B", f"CLR_{suffix}", f"CLR_MID_{suffix}"
    return {
        f"MNINV_{suffix}": (inverted, top, "VSSA"),
        f"MNNORA_{suffix}": (cleared, inverted, "VSSA"),
        f"MNNORB_{suffix}": (cleared, bottom, "VSSA"),
        f"MPINV_{suffix}": (inverted, top, "VDDA"),
        f"MPNORA_{suffix}": (middle, inverted, "VDDA"),
        f"MPNORB_{suffix}": (cleared, bottom, middle),
        f"MNCLR_{suffix}": (plate, cleared, "VCOM"),
    }


CLEARS = {"R": ("PHI_TR", "PHI_SR", "RS_BOT"), "S": ("PHI_TS", "PHI_SS", "SS_BOT")}


def hold_devices(builds, kit):
    _ports, lines = subcircuits((builds(kit) / "spice" / "hold.spice").read_text())["hold"]
    return devices(lines, kit)


@pytest.mark.parametrize("kit", KITS)
def test_clear_devices_on_their_nets(builds, kit):
    found = {name: ((drain, gate, source), (w, l, m)) for name, _kind, drain, gate, source, w, l, m
             in hold_devices(builds, kit)}
    size = yaml.safe_load(SPEC.read_text())["hold"][kit]
    expected = {}
    for suffix, nets in CLEARS.items():
        expected |= clear_nets(suffix, *nets)
    assert set(found) == set(expected)
    for name, nets in expected.items():
        assert found[name][0] == nets, f"{name} has nets {found[name][0]}"

    # every logic device one two-finger unit, the clear NMOS of the spec's units, C_RS and C_SS alike
    for suffix in CLEARS:
        switch = found[f"MNCLR_{suffix}"][1]
        clear = size["clear"]
        print(f"{kit} MNCLR_{suffix}: {switch[2]} fingers of {switch[0]} x {switch[1]} um")
        assert switch == (clear["nmos_w"], clear["l"], 2 * clear["units"])
        for name in clear_nets(suffix, *CLEARS[suffix]):
            if name != f"MNCLR_{suffix}":
                kind = "nmos" if name.startswith("MN") else "pmos"
                assert found[name][1] == (size["logic"][f"{kind}_w"], size["logic"]["l"], 2)
    for name in clear_nets("R", *CLEARS["R"]):
        assert found[name][1] == found[name[:-1] + "S"][1]


STATES = [(0, 0), (0, 1), (1, 1), (1, 0)]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("suffix", CLEARS)
@pytest.mark.parametrize("top_level, bottom_level", STATES)
def test_clear_closes_only_between_the_two_controls(builds, kit, suffix, top_level, bottom_level):
    found = hold_devices(builds, kit)
    top, bottom, _plate = CLEARS[suffix]
    values = {"VDDA": 1, "VSSA": 0, top: top_level, bottom: bottom_level}
    values[f"{top}_B"] = level(f"{top}_B", values, found)
    cleared = level(f"CLR_{suffix}", values, found)
    print(f"{kit} {top} {top_level}, {bottom} {bottom_level}: CLR_{suffix} {cleared}")
    assert cleared == (top_level and not bottom_level)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("suffix", CLEARS)
def test_clear_stays_open_at_the_end_of_a_count(builds, kit, suffix):
    found = hold_devices(builds, kit)
    top, bottom, _plate = CLEARS[suffix]

    # the top-plate control has fallen and its inverter has not yet followed
    values = {"VDDA": 1, "VSSA": 0, top: 0, bottom: 1, f"{top}_B": 0}
    assert level(f"CLR_{suffix}", values, found) == 0

    # the bottom-plate control falls 20 ns later, after the inverter
    values = {"VDDA": 1, "VSSA": 0, top: 0, bottom: 0, f"{top}_B": 1}
    assert level(f"CLR_{suffix}", values, found) == 0


def top_and_labels(gds, kit):
    """Name and bounding box in um of the top cell of a GDS file, and the texts on its own fourth-metal labels."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.layer(*kits.load(kit).LABELS["m4"])
    texts = {shape.text.string for shape in top.shapes(layer).each() if shape.is_text()}
    return top.name, top.dbbox(), texts


@pytest.mark.parametrize("kit", KITS)
def test_cell_builds_with_its_pins_and_ring(builds, kit):
    folder = builds(kit) / "gds"
    name, box, texts = top_and_labels(folder / "hold.gds", kit)
    print(f"{kit} hold: {box.width():.3f} x {box.height():.3f} um, pins {' '.join(sorted(texts))}")
    assert name == "hold"
    assert texts == set(PORTS)

    # every device of the four switches, of chold and of the two clears inside a closed ring, and nothing else
    module = kits.load(kit)
    switch = check_gds(folder / "switch_sample.gds", module)["switch_sample"][0]
    capacitor = check_gds(folder / "chold.gds", module)["chold"][0]
    clears = sum(m for *_device, m in hold_devices(builds, kit))
    count, problems = check_gds(folder / "hold.gds", module)["hold"]
    print(f"  guard ring rule: {count} devices, by hand 4 x {switch} + {capacitor} + {clears}")
    assert problems == []
    assert count == 4 * switch + capacitor + clears


def test_klayout_lvs_matches(sg13g2_build, tmp_path):
    result = run_stage("ihp-sg13g2", sg13g2_build, "hold", "--runs", tmp_path)
    assert result.returncode == 0
    assert line_of(result.stdout, "hold").startswith("lvs hold: MATCH")


# Tracking time constant by hand
def test_tau_and_mismatch_hand_values():
    assert hold_tau(1000, 1500, 2e-12) == pytest.approx(5e-9)
    assert tracking_mismatch(2, 6e-9, 8e-6) == pytest.approx(0.00075)
    assert tracking_mismatch(8, 6e-9, 8e-6) == pytest.approx(0.00525)
    assert tracking_mismatch(1, 6e-9, 8e-6) == 0


def test_tau_at_the_limit_passes_and_just_past_fails():
    at_limit = {"tt": (750.0, 2e-12), "ss_hot": (1500.0, 2e-12)}
    past = {"tt": (750.0, 2e-12), "ss_hot": (1500.0, 2.002e-12)}
    print(f"limit {HOLD_TAU_LIMIT * 1e9:g} ns: {worst_hold_tau(at_limit)}, {worst_hold_tau(past)}")
    assert hold_tau_problems(at_limit) == []
    assert hold_tau_problems(past) == ["ss_hot: tau 6.006 ns, over 6 ns"]


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_tau_is_the_largest_product_in_either_order(order):
    # ss_cold has the larger resistance, ss_hot the larger product
    figures = {"ss_hot": (1100.0, 2.3e-12), "ss_cold": (1200.0, 2.0e-12)}
    corner, tau = worst_hold_tau({name: figures[name] for name in order})
    assert corner == "ss_hot" and tau == pytest.approx(2 * 1100 * 2.3e-12)


@pytest.mark.parametrize("corners", [
    {},
    {"tt": (1000.0,)},
    {"tt": 1000.0},
    {"tt": ("1k", 2e-12)},
    {"tt": (1000.0, None)},
    {"tt": (math.nan, 2e-12)},
    {"tt": (1000.0, -2e-12)},
    {"tt": (1000.0, math.inf)},
])
def test_missing_or_garbled_figures_fail(corners):
    with pytest.raises(ModelError):
        hold_tau_problems(corners)


# Tracking time constant of the extracted cells
def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M)]


@pytest.fixture(scope="module")
def slow_runs(builds, tmp_path_factory):
    """One run of switch_ron, cint_ratio, hold_track and hold_clear on the extracted cells of each kit at ss_hot,
    at 85 C and at -40 C, the slow and cold crossing."""
    made = {}

    def run(kit):
        if kit not in made:
            out = tmp_path_factory.mktemp(f"hold-{kit}")
            command = ["signoff", "sim", STUDIES[kit], "switch_ron", "cint_ratio", "hold_track", "hold_clear", "--corner",
                       "ss_hot", "--at", "temp=85,-40", "-D", f"build={builds(kit).parents[1]}", "--out",
                       str(out), "-j", "2"]
            print(f"running {' '.join(command)}")
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
            print(result.stdout[-1500:])
            assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
            made[kit] = out
        return made[kit]

    return run


def runs_at(out, temperature):
    """The run folders of one temperature, one for each bench."""
    name = f"ss_hot_temp_{temperature:.1f}"
    folders = {bench: out / "spec" / bench / name for bench in ("switch_ron", "cint_ratio", "hold_track")}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    assert not missing, f"no runs in {', '.join(missing)}"
    return folders


def corner_figures(out, temperature):
    folders = runs_at(out, temperature)
    ron = printed(folders["switch_ron"] / "run.log", "ron_max_ohm")
    hold = printed(folders["cint_ratio"] / "run.log", "hold_pf")
    track = folders["hold_track"] / "run.log"
    simulated = printed(track, "tau_rs_ns") + printed(track, "tau_ss_ns")

    # switch_ron prints switch_line, switch_reset and switch_sample in turn
    assert len(ron) == 3 and len(hold) == 2 and len(simulated) == 2
    return {f"ss_hot at {temperature:g} C": (ron[2], max(hold) * 1e-12)}, max(simulated) * 1e-9


@pytest.mark.parametrize("kit", KITS)
def test_tau_at_ss_hot_against_the_tracking_bench(slow_runs, kit):
    corners, simulated = corner_figures(slow_runs(kit), 85)
    corner, bound = worst_hold_tau(corners)
    print(f"{kit} {corner}: 2 R_on C_hold = {bound * 1e9:.3f} ns from {corners[corner]}, "
          f"hold_track {simulated * 1e9:.3f} ns, ratio {simulated / bound:.3f}")
    assert hold_tau_problems(corners) == []

    # The bench takes the top-plate switch at VCOM, where its resistance is a little under the largest,
    # and adds the junction and plate strays. It read 0.984 to 0.988 of the bound at ss_hot, and the window
    # keeps out a factor of 2 and a lag of the wrong sign.
    assert 0.9 < simulated / bound < 1.05


SLOW_COLD = [pytest.param("sky130A", marks=pytest.mark.xfail(
    strict=True, reason="switch_sample is sized for 6 ns at ss_hot; at -40 C its largest on-resistance on SKY130 "
                        "is 1456 ohm, which gives 6.67 ns")), "ihp-sg13g2"]


@pytest.mark.parametrize("kit", SLOW_COLD)
def test_tau_at_the_slow_cold_crossing(slow_runs, kit):
    corners, simulated = corner_figures(slow_runs(kit), -40)
    corner, bound = worst_hold_tau(corners)
    print(f"{kit} {corner}: 2 R_on C_hold = {bound * 1e9:.3f} ns, hold_track {simulated * 1e9:.3f} ns")
    assert hold_tau_problems(corners) == []


# Symmetry of the wiring, from the netlists that the same runs extracted
TWINS = (("RS_TOP", "SS_TOP"), ("RS_BOT", "SS_BOT"))
WIRING_LIMIT = 2e-15  # F, 0.1 percent of a hold capacitor
SUFFIXES = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


class NetlistError(ValueError):
    pass


def net_capacitance(text):
    """{net: total capacitance in F} over the capacitor lines of an extracted netlist."""
    totals = {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        value = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fap]?)", words[3]) if len(words) == 4 else None
        if not value:
            raise NetlistError(f"unread capacitor line: {line}")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + float(value[1]) * SUFFIXES[value[2]]
    if not totals:
        raise NetlistError("the netlist holds no capacitor")
    return totals


def wiring_problems(hold, chold, limit=WIRING_LIMIT):
    """Twin plate nets of C_RS and C_SS to which the wiring of hold adds capacitances more than limit apart.

    hold and chold are net_capacitance() of the two extracted cells."""
    problems = []
    for first, second in TWINS:
        missing = [net for net in (first, second) if net not in hold or net not in chold]
        if missing:
            raise NetlistError(f"no capacitance on {', '.join(missing)}")
        added = [hold[net] - chold[net] for net in (first, second)]
        if abs(added[0] - added[1]) > limit:
            problems.append(f"{first} gains {added[0] * 1e15:.2f} fF and {second} {added[1] * 1e15:.2f} fF")
    return problems


def test_wiring_check_just_inside_and_just_past_the_limit():
    chold = {"RS_TOP": 200e-15, "SS_TOP": 190e-15, "RS_BOT": 210e-15, "SS_BOT": 220e-15}
    hold = {net: value + 64e-15 for net, value in chold.items()}
    assert wiring_problems(hold, chold) == []
    for net in chold:
        inside = dict(hold, **{net: hold[net] + 1.99e-15})
        past = dict(hold, **{net: hold[net] + 2.01e-15})
        print(f"{net} 2.01 fF more: {wiring_problems(past, chold)}")
        assert wiring_problems(inside, chold) == []
        assert len(wiring_problems(past, chold)) == 1


def test_capacitance_lines_are_read_or_refused():
    text = "* extracted\n.subckt hold A B\nCw0 RS_TOP VSSA 1.5e-15\nC1 RS_TOP SS_TOP 2f\nX0 A B model\n.ends\n"
    totals = net_capacitance(text)
    assert totals["RS_TOP"] == pytest.approx(3.5e-15) and totals["SS_TOP"] == pytest.approx(2e-15)
    for garbled in ("C1 RS_TOP 2f\n", "C1 RS_TOP VSSA 2 fF\n", "C1 RS_TOP VSSA two\n", "* nothing\n"):
        with pytest.raises(NetlistError):
            net_capacitance(garbled)
    with pytest.raises(NetlistError):
        wiring_problems({"RS_TOP": 1e-15, "SS_TOP": 1e-15}, {"RS_TOP": 1e-15, "SS_TOP": 1e-15})


@pytest.mark.parametrize("kit", KITS)
def test_wiring_adds_the_same_to_both_capacitors(slow_runs, kit):
    netlists = slow_runs(kit) / "netlists"
    hold = net_capacitance((netlists / "hold.spice").read_text())
    chold = net_capacitance((netlists / "chold.spice").read_text())
    for net in ("RS_TOP", "SS_TOP", "RS_BOT", "SS_BOT"):
        print(f"{kit} {net}: {hold[net] * 1e15:.2f} fF in hold, {chold[net] * 1e15:.2f} fF in chold")
    assert wiring_problems(hold, chold) == []


# What the clear leaves of a held value and how far a held value moves once its count has ended
CLEAR_LIMIT = 0.1  # mV left of a 1.05 V value 100 ns after the top-plate control rises
MOVE_LIMIT = 0.1  # mV from 20 ns to 300 ns after the bottom-plate control falls
HELD_LEAST = 1.0  # V held before each clear, at both ends of the output range
GATE_LIMIT = 0.2  # V on the gate of a clear NMOS while its capacitor tracks or holds
CLEAR_FIGURES = ("held_high_v", "held_low_v", "move_rs_mv", "move_ss_mv", "clear_rs_mv", "clear_ss_mv",
                 "gate_rs_v", "gate_ss_v")
CLEAR_DECK = ROOT / "benches" / "hold_clear.sp"


class FigureMissing(ValueError):
    pass


def clear_figures(output):
    """The figures of the hold_clear testbench as it printed them."""
    found = dict(re.findall(rf"^({'|'.join(CLEAR_FIGURES)})\s*=\s*(\S+)$", output, re.M))
    missing = [name for name in CLEAR_FIGURES if name not in found]
    if missing:
        raise FigureMissing(f"the deck printed no {', '.join(missing)}")
    try:
        figures = {name: float(value) for name, value in found.items()}
    except ValueError:
        raise FigureMissing(f"unread figure among {found}") from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise FigureMissing(f"figure that is not a number among {found}")
    return figures


def clear_problems(figures):
    problems = []
    if figures["held_high_v"] < HELD_LEAST or figures["held_low_v"] > -HELD_LEAST:
        problems.append(f"held {figures['held_high_v']:.3f} V and {figures['held_low_v']:.3f} V, "
                        f"not {HELD_LEAST:g} V either way")
    for name in ("rs", "ss"):
        if figures[f"clear_{name}_mv"] >= CLEAR_LIMIT:
            problems.append(f"clear of {name} leaves {figures[f'clear_{name}_mv']:.4f} mV")
        if figures[f"move_{name}_mv"] >= MOVE_LIMIT:
            problems.append(f"held value of {name} moves {figures[f'move_{name}_mv']:.4f} mV")
        if figures[f"gate_{name}_v"] >= GATE_LIMIT:
            problems.append(f"clear of {name} reaches {figures[f'gate_{name}_v']:.3f} V while it must stay open")
    return problems


GOOD = {"held_high_v": 1.049, "held_low_v": -1.049, "move_rs_mv": 0.002, "move_ss_mv": 0.003,
        "clear_rs_mv": 0.01, "clear_ss_mv": 0.02, "gate_rs_v": 0.017, "gate_ss_v": 0.016}


def test_clear_check_just_inside_and_just_past_each_limit():
    assert clear_problems(GOOD) == []
    for name, inside, past in [("clear_rs_mv", 0.0999, 0.1), ("clear_ss_mv", 0.0999, 0.1),
                               ("move_rs_mv", 0.0999, 0.1), ("move_ss_mv", 0.0999, 0.1),
                               ("gate_rs_v", 0.1999, 0.2), ("gate_ss_v", 0.1999, 0.2),
                               ("held_high_v", 1.0, 0.999), ("held_low_v", -1.0, -0.999)]:
        print(f"{name} {past}: {clear_problems(GOOD | {name: past})}")
        assert clear_problems(GOOD | {name: inside}) == []
        assert len(clear_problems(GOOD | {name: past})) == 1


@pytest.mark.parametrize("output", [
    "",
    "\n".join(f"{name} = 0" for name in CLEAR_FIGURES if name != "gate_ss_v"),
    "\n".join(f"{name} = {'1,2' if name == 'clear_ss_mv' else 0}" for name in CLEAR_FIGURES),
    "\n".join(f"{name} = {'nan' if name == 'move_rs_mv' else 0}" for name in CLEAR_FIGURES),
])
def test_missing_or_garbled_clear_figures_fail(output):
    with pytest.raises(FigureMissing):
        clear_figures(output)


def clear_stand_in(values, gates):
    """A hold cell whose held values follow values[capacitor] = (held high, high 280 ns later, left high,
    held low, low 280 ns later, left low) at the deck's reading instants, and whose clear gates rise to
    gates[capacitor] = (first, second, third) in the three windows where they must stay open."""
    lines = [".subckt hold VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT PHI_TR PHI_SR PHI_TS PHI_SS"]
    for name in ("RS", "SS"):
        high, high_late, left_high, low, low_late, left_low = values[name]
        points = [(0, high), (240, high), (520, high_late), (600, 0), (700, left_high), (800, low), (1040, low),
                  (1320, low_late), (1400, 0), (1500, left_low), (1600, 0)]
        first, second, third = gates[name]
        gate = [(0, 0), (300, first), (400, 0), (601, 0), (602, 3.3), (699, 3.3), (700, 0), (1000, second),
                (1100, 0), (1401, 0), (1402, 3.3), (1499, 3.3), (1500, 0), (1550, third), (1600, 0)]
        lines += [f"V{name}T {name}_TOP VCOM 0",
                  f"V{name}B {name}_BOT {name}_TOP pwl({' '.join(f'{time}n {value}' for time, value in points)})",
                  f"V{name}G CLR_{name[0]} 0 pwl({' '.join(f'{time}n {value}' for time, value in gate)})"]
    return lines + [".ends"]


def run_clear_deck(tmp_path, values, gates):
    title, *body = CLEAR_DECK.read_text().splitlines()
    deck = tmp_path / "hold_clear.sp"
    deck.write_text("\n".join([title, ".param vdd=3.3", *clear_stand_in(values, gates), *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print("\n".join(line for line in output.splitlines() if "_mv" in line or "_v " in line))
    return clear_figures(output)


@pytest.mark.parametrize("order", ["high worse", "low worse"])
def test_clear_deck_takes_the_worse_cycle_in_either_order(tmp_path, order):
    worse, better = (0.3e-3, 0.2e-3), (0.05e-3, -0.04e-3)
    moved, kept = 0.7e-3, 0.1e-3
    if order == "high worse":
        values = {"RS": (1.05, 1.05 + moved, worse[0], -1.05, -1.05 - kept, better[0]),
                  "SS": (1.04, 1.04 - kept, better[1], -1.04, -1.04 + moved, -worse[1])}
    else:
        values = {"RS": (1.05, 1.05 + kept, better[0], -1.05, -1.05 - moved, -worse[0]),
                  "SS": (1.04, 1.04 - moved, worse[1], -1.04, -1.04 + kept, better[1])}
    figures = run_clear_deck(tmp_path, values, {"RS": (0.01, 0.02, 0.03), "SS": (0.01, 0.02, 0.03)})
    assert figures["held_high_v"] == pytest.approx(1.05) and figures["held_low_v"] == pytest.approx(-1.05)
    assert figures["clear_rs_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["clear_ss_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["move_rs_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["move_ss_mv"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("window", [0, 1, 2])
def test_clear_deck_takes_the_highest_gate_in_any_window(tmp_path, window):
    kept = (1.05, 1.05, 0.0, -1.05, -1.05, 0.0)
    highest = [0.05, 0.05, 0.05]
    highest[window] = 0.3
    lowest = [0.04, 0.04, 0.04]
    lowest[window] = 0.01
    figures = run_clear_deck(tmp_path, {"RS": kept, "SS": kept}, {"RS": tuple(highest), "SS": tuple(lowest)})
    assert figures["gate_rs_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["gate_ss_v"] == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("temperature", [85, -40])
def test_clear_of_the_extracted_cell(slow_runs, kit, temperature):
    folder = slow_runs(kit) / "spec" / "hold_clear" / f"ss_hot_temp_{temperature:.1f}"
    figures = clear_figures((folder / "run.log").read_text())
    print(f"{kit} ss_hot at {temperature} C: {figures}")
    assert clear_problems(figures) == []
