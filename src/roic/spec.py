"""Column description and its checks"""

from pathlib import Path

import yaml

from .kits import KNOWN

SPLITS = (1, 2, 4, 8)


class SpecError(ValueError):
    pass


def _number(low, high):
    return ("number", low, high)


def _count(low, high, even=False):
    return ("count", low, high, even)


MIM = {"unit_w": _number(1.0, 50.0), "unit_l": _number(1.0, 75.0), "columns": _count(1, 16), "rows": _count(1, 16)}

MOS = {"finger_w": _number(0.42, 20.0), "l": _number(0.5, 20.0), "rows": _count(2, 16, even=True)}
LOGIC = {"nmos_w": _number(0.42, 20.0), "pmos_w": _number(0.42, 20.0), "l": _number(0.5, 20.0)}
DELAY = {"nmos_w": _number(0.42, 20.0), "nmos_l": _number(0.5, 20.0), "pmos_w": _number(0.42, 20.0),
         "pmos_l": _number(0.5, 20.0)}
CLEAR = {"nmos_w": _number(0.42, 20.0), "l": _number(0.5, 20.0), "units": _count(1, 16)}
SWITCH = {"nmos_w": _number(0.42, 20.0), "pmos_w": _number(0.42, 20.0), "l": _number(0.5, 20.0),
          "columns": _count(2, 16, even=True)}

SCHEMA = {
    "operating_point": {
        "vdd": _number(3.0, 3.6),
        "vcom": _number(1.0, 2.3),
        "ibias_ua": _number(0.1, 10.0),
        "t_int_us": _number(0.5, 100.0),
        "c_int_pf": _number(0.1, 20.0),
        "hold_pf": _number(0.1, 20.0),
        "bolometer_kohm": _number(1.0, 10000.0),
        "radiated_kohm": _number(1.0, 10000.0),
        "line_pf": _number(0.0, 20.0),
    },
    "amp": {
        "*kit": {
            "bias_mirror": MOS | {"units": ("counts", 2, 64, 3)},
            "input_pair": MOS | {"units": _count(2, 64, even=True)},
            "load_mirror": MOS | {"units": ("counts", 2, 64, 2)},
            "output_stage": MOS | {"units": _count(2, 64, even=True)},
            "miller_resistor": MOS | {"units": _count(2, 64, even=True)},
            "miller_comp": MOS | {"units": ("counts", 2, 64, 3)},
            "miller": {"unit_w": _number(1.0, 50.0), "unit_l": _number(1.0, 50.0),
                       "columns": _count(1, 16), "rows": _count(1, 16)},
        },
    },
    "resistor": {
        "*kit": {"unit_w": _number(0.35, 10.0), "unit_l": _number(0.5, 100.0)},
    },
    "summing_node": {
        "*kit": {"node_pf": _number(0.0, 20.0)},
    },
    "capacitors": {
        "split": {f"n{split}": ("split", split, 16) for split in SPLITS},
        "*kit": {"cint": MIM, "chold": MIM},
    },
    "switches": {
        "*kit": {"switch_line": SWITCH, "switch_reset": SWITCH, "switch_sample": SWITCH},
    },
    "input_unit": {
        "*kit": {"logic": LOGIC, "delay": DELAY},
    },
    "hold": {
        "*kit": {"logic": LOGIC, "clear": CLEAR},
    },
}


def _check(value, rule, where):
    kind = rule[0]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where} must be a number, not {type(value).__name__}")
        if not rule[1] <= value <= rule[2]:
            raise SpecError(f"{where} = {value} is out of range {rule[1]} to {rule[2]}")
    elif kind == "count":
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{where} must be an integer, not {type(value).__name__}")
        if not rule[1] <= value <= rule[2]:
            raise SpecError(f"{where} = {value} is out of range {rule[1]} to {rule[2]}")
        if rule[3] and value % 2:
            raise SpecError(f"{where} = {value} must be even")
    elif kind == "split":
        if not isinstance(value, list) or len(value) != 2:
            raise SpecError(f"{where} must be a list of two unit counts, C1 and C2")
        for index, item in enumerate(value):
            _check(item, _count(0, rule[2], even=True), f"{where}[{index}]")
        if sum(value) != rule[2] or value[1] * rule[1] != rule[2]:
            raise SpecError(f"{where} = {value} must split {rule[2]} units so that C2 is 1/{rule[1]} of them")
    elif kind == "counts":
        if not isinstance(value, list) or len(value) != rule[3]:
            raise SpecError(f"{where} must be a list of {rule[3]} unit counts")
        for index, item in enumerate(value):
            _check(item, _count(rule[1], rule[2], even=True), f"{where}[{index}]")


def _walk(data, schema, where, kit):
    if not isinstance(data, dict):
        raise SpecError(f"{where or 'the spec'} must be a mapping, not {type(data).__name__}")
    for key, rule in schema.items():
        name = kit if key == "*kit" else key
        path = f"{where}.{name}" if where else name
        if name not in data:
            raise SpecError(f"missing key {path}")
        if isinstance(rule, dict):
            _walk(data[name], rule, path, kit)
        else:
            _check(data[name], rule, path)
    for key in data:
        if key not in schema and not ("*kit" in schema and key in KNOWN):
            raise SpecError(f"unknown key {where + '.' if where else ''}{key}")


def load(path, kit):
    """Read and check a YAML spec for one kit; raise SpecError with a one-line reason."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec file {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        at = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"spec file {path} is not valid YAML{at}") from None
    _walk(data, SCHEMA, "", kit)
    return data


def check_split(value):
    """Return N as an int, or raise SpecError."""
    try:
        split = int(value)
    except (TypeError, ValueError):
        raise SpecError(f"N = {value!r} is not one of {', '.join(map(str, SPLITS))}") from None
    if str(split) != str(value).strip() or split not in SPLITS:
        raise SpecError(f"N = {value} is not one of {', '.join(map(str, SPLITS))}")
    return split
