"""Kit pitches against their rules"""

import pytest

from conftest import KITS
from roic import kits


@pytest.mark.parametrize("kit", KITS)
def test_pitches_meet_the_rules(kit):
    module = kits.load(kit)
    print(f"{kit}: {len(module.PITCH_CHECKS)} pitch checks")
    assert module.PITCH_CHECKS and kits.pitch_problems(module.PITCH_CHECKS) == []


def test_pitch_at_the_rule_passes():
    assert kits.pitch_problems([("poly_space", 400, 400)]) == []


def test_pitch_just_under_the_rule_is_reported():
    checks = [("poly_space", 400, 400), ("met2_space", 500, 495), ("met1_space", 470, 850)]
    assert kits.pitch_problems(checks) == [("met2_space", 500, 495)]


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")
