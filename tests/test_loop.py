"""Loop margin against the overshoot of a closed-loop step"""

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, run_roic

STUDIES = {"sky130A": "signoff/study_sky130.toml", "ihp-sg13g2": "signoff/study_sg13g2.toml"}
CHECKED = "n2 reset_ref"
TOLERANCE_DEG = 10.0
CRITICAL_DEG = 76.35


class LogError(Exception):
    pass


def margin_of(zeta):
    """Phase margin in degrees of a two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_margin(overshoot_pct):
    """Phase margin in degrees that a two-pole loop needs for this overshoot, or CRITICAL_DEG for none."""
    if not math.isfinite(overshoot_pct) or overshoot_pct < 0 or overshoot_pct >= 100:
        raise ValueError(f"no margin for an overshoot of {overshoot_pct} percent")
    if overshoot_pct == 0:
        return CRITICAL_DEG
    decay = -math.log(overshoot_pct / 100)
    zeta = decay / math.sqrt(math.pi ** 2 + decay ** 2)
    return margin_of(zeta)


def agrees(loop_deg, overshoot_pct):
    """True when the probe's margin lies within TOLERANCE_DEG of the one the step implies. Above the
    critical margin a two-pole loop shows no overshoot, so there only a lower bound is checked."""
    implied = step_margin(overshoot_pct)
    if overshoot_pct == 0:
        return loop_deg >= implied - TOLERANCE_DEG
    return abs(loop_deg - implied) <= TOLERANCE_DEG


def read_margins(text):
    """{configuration: phase margin} from the log of one loop run."""
    margins = {}
    configuration = None
    for line in text.splitlines():
        label = re.match(r"loop (n[1248] \S+)$", line.strip())
        if label:
            configuration = label.group(1)
            continue
        value = re.match(r"phase_margin_deg = (\S+)$", line.strip())
        if value:
            if configuration is None or configuration in margins:
                raise LogError(f"a margin without its own configuration label: {line!r}")
            margins[configuration] = float(value.group(1))
    if not margins:
        raise LogError("the loop log holds no margin")
    return margins


def read_overshoot(text):
    found = re.findall(r"^overshoot_pct = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogError(f"the step log holds {len(found)} overshoots, and one is needed")
    return float(found[0])


# hand cases of the conversion
def test_critical_damping_gives_the_critical_margin():
    assert margin_of(1.0) == pytest.approx(CRITICAL_DEG, abs=0.01)


def test_known_overshoot():
    # 4.3 percent is damping 0.707, which a two-pole loop reaches at 65.5 deg
    assert step_margin(4.32) == pytest.approx(65.5, abs=0.2)


def test_margin_just_inside_and_past_the_tolerance():
    implied = step_margin(1.0)
    assert agrees(implied + TOLERANCE_DEG - 0.01, 1.0)
    assert not agrees(implied + TOLERANCE_DEG + 0.01, 1.0)
    assert agrees(implied - TOLERANCE_DEG + 0.01, 1.0)
    assert not agrees(implied - TOLERANCE_DEG - 0.01, 1.0)


def test_no_overshoot_bounds_from_below_only():
    assert agrees(CRITICAL_DEG - TOLERANCE_DEG + 0.01, 0.0)
    assert agrees(120.0, 0.0)
    assert not agrees(CRITICAL_DEG - TOLERANCE_DEG - 0.01, 0.0)


@pytest.mark.parametrize("overshoot", [-0.1, 100.0, float("nan")])
def test_garbled_overshoot_fails(overshoot):
    with pytest.raises(ValueError):
        step_margin(overshoot)


def test_margins_in_both_orders():
    first = "loop n2 ref\nphase_margin_deg = 1.3e2\nloop n2 reset_ref\nphase_margin_deg = 6.9e1\n"
    second = "loop n2 reset_ref\nphase_margin_deg = 6.9e1\nloop n2 ref\nphase_margin_deg = 1.3e2\n"
    assert read_margins(first) == read_margins(second) == {"n2 ref": 130.0, "n2 reset_ref": 69.0}


def test_margin_without_a_crossing_is_read():
    text = "loop n8 ref\nno unity-gain crossing above 10 kHz\nphase_margin_deg = 180\npeak_db = -1.4\n"
    assert read_margins(text) == {"n8 ref": 180.0}


@pytest.mark.parametrize("text", ["", "phase_margin_deg = 70\n", "loop n2 ref\nphase_margin_deg = 70\nphase_margin_deg = 71\n",
                                  "loop a\nphase_margin_deg = 70\n"])
def test_garbled_loop_log_fails(text):
    with pytest.raises(LogError):
        read_margins(text)


@pytest.mark.parametrize("text", ["", "overshoot_pct = 1\novershoot_pct = 2\n"])
def test_garbled_step_log_fails(text):
    with pytest.raises(LogError):
        read_overshoot(text)


# the probe against a second simulation
def probe_and_step(kit, build, out, misses=False):
    """(margin of CHECKED, step overshoot) from one schematic run of loop and loop_step at tt. With misses set,
    loop_pm may miss, as it must under a fault, but every run must still give its values."""
    print(f"running loop and loop_step at tt on the schematic of {build} with {STUDIES[kit]}")
    command = ["signoff", "sim", STUDIES[kit], "loop", "loop_step", "--schematic", "--corner", "tt",
               "-D", f"build={build}", "--out", str(out), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    report = f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"
    if misses:
        assert result.returncode in (0, 1) and "not measured" not in result.stdout, report
    else:
        assert result.returncode == 0, report
    margin = read_margins((out / "spec" / "loop" / "tt" / "run.log").read_text())[CHECKED]
    overshoot = read_overshoot((out / "spec" / "loop_step" / "tt" / "run.log").read_text())
    print(f"{kit}: {CHECKED} margin {margin:.1f} deg, step overshoot {overshoot:.3f} percent, "
          f"implied margin {step_margin(overshoot):.1f} deg")
    return margin, overshoot


@pytest.mark.parametrize("kit", STUDIES)
def test_shrunk_miller_margin_matches_step_overshoot(kit, tmp_path):
    # the built design does not overshoot, which would bound its margin from below only, so the check runs on a
    # copy of the spec with the miller_shrunk fault, which overshoots and is checked from both sides
    copy = tmp_path / "src"
    (copy / "specs").mkdir(parents=True)
    shutil.copy(ROOT / "specs" / "column.yaml", copy / "specs" / "column.yaml")
    print("applying tests/faults/miller_shrunk.patch to a copy of the spec")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "miller_shrunk.patch")], cwd=copy,
                   check=True)
    build = tmp_path / "build"
    result = run_roic("build", "--kit", kit, "--spec", copy / "specs" / "column.yaml", "--split", 2, "--out", build)
    assert result.returncode == 0, result.stderr
    margin, overshoot = probe_and_step(kit, build, tmp_path / "signoff", misses=True)
    assert overshoot > 0
    assert agrees(margin, overshoot)
