"""Spec checks at their limits"""

import copy

import pytest
import yaml

from conftest import SPEC
from roic import spec

DEFAULT = yaml.safe_load(SPEC.read_text())


def limits():
    """(path, rule) of every bounded value in the schema, with the kit's section filled in."""
    found = []

    def walk(schema, path):
        for key, rule in schema.items():
            name = "sky130A" if key == "*kit" else key
            if isinstance(rule, dict):
                walk(rule, path + [name])
            else:
                found.append((path + [name], rule))

    walk(spec.SCHEMA, [])
    return found


def with_value(path, value):
    data = copy.deepcopy(DEFAULT)
    place = data
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    return data


def check(tmp_path, data):
    file = tmp_path / "spec.yaml"
    file.write_text(yaml.safe_dump(data))
    return spec.load(file, "sky130A")


CASES = []
for path, rule in limits():
    name = ".".join(path)
    if rule[0] == "number":
        low, high = rule[1], rule[2]
        CASES += [(name, path, low, True), (name, path, round(low - 0.01 * max(abs(low), 0.1), 6), False),
                  (name, path, high, True), (name, path, round(high + 0.01 * max(abs(high), 0.1), 6), False)]
    elif rule[0] == "count":
        low, high, even = rule[1], rule[2], rule[3]
        CASES += [(name, path, low, True), (name, path, low - (2 if even else 1), False),
                  (name, path, high, True), (name, path, high + (2 if even else 1), False)]
        if even:
            CASES.append((name, path, low + 1, False))
    elif rule[0] == "counts":
        first = [rule[1]] * rule[3]
        CASES += [(name, path, first, True), (name, path, [rule[1] - 2] + first[1:], False),
                  (name, path, [rule[2] + 2] + first[1:], False), (name, path, first[:-1], False)]


@pytest.mark.parametrize("name, path, value, accepted", CASES,
                         ids=[f"{name}={value}" for name, _path, value, _ok in CASES])
def test_limit(tmp_path, name, path, value, accepted):
    print(f"{name} = {value}: expect {'accepted' if accepted else 'refused'}")
    data = with_value(path, value)
    if accepted:
        check(tmp_path, data)
    else:
        with pytest.raises(spec.SpecError, match=name.replace(".", r"\.")):
            check(tmp_path, data)


def test_default_spec_is_accepted(tmp_path):
    assert check(tmp_path, DEFAULT) == DEFAULT


@pytest.mark.parametrize("value", ["1", "2", "4", "8", 8])
def test_split_takes_each_ratio(value):
    assert spec.check_split(value) == int(value)


@pytest.mark.parametrize("value", ["02", "8.0", 2.5, True, None, "0", "9"])
def test_split_refuses_other_values(value):
    with pytest.raises(spec.SpecError):
        spec.check_split(value)
