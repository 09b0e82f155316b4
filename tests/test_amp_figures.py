"""Amplifier figures against a hand calculation"""

import math

import pytest

from conftest import CASES, ROOT
from roic.sim import SimulationError, figure, parse, run


def test_ugf_matches_gm_over_cc(default_build, tmp_path):
    netlist = default_build / "spice" / "amp.spice"
    print("running amp_dc and the operating point at tt on the schematic")
    bench = run(ROOT / "benches" / "amp_dc.sp", netlist, tmp_path / "dc")
    point = run(CASES / "amp_op.sp", netlist, tmp_path / "op")
    ugf = figure(bench, "ugf_mhz")
    hand = figure(point, "gm1_us") * 1e-6 / (2 * math.pi * figure(point, "cc_ff") * 1e-15) / 1e6
    print(f"  ugf_mhz = {ugf:.3f}, gm1/(2 pi Cc) = {hand:.3f} MHz")
    assert ugf == pytest.approx(hand, rel=0.30)


def test_parse_takes_figures_and_refuses_missing_ones():
    figures = parse("gain_db = 8.418e+01\nugf_mhz   =  1.45\nNote: text = words\n")
    assert figures == {"gain_db": 84.18, "ugf_mhz": 1.45}
    with pytest.raises(SimulationError):
        figure(figures, "pm_deg")


def test_run_refuses_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nXdut a b nosuchcell\n.end\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(SimulationError):
        run(deck, netlist, tmp_path / "run")
