"""Process kits"""

import importlib

KNOWN = ("sky130A", "ihp-sg13g2")
BUILT = {"sky130A": "roic.kits.sky130", "ihp-sg13g2": "roic.kits.sg13g2"}


class KitError(ValueError):
    pass


def pitch_problems(checks):
    """The (rule, needed, drawn) entries of a kit whose drawn pitch in nm falls short of what its rule needs."""
    return [(rule, needed, drawn) for rule, needed, drawn in checks if drawn < needed]


def load(name):
    """Return the kit module for a kit name, or raise KitError with a one-line reason."""
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}', expected one of {', '.join(KNOWN)}")
    if name not in BUILT:
        raise KitError(f"kit '{name}' is not built yet")
    return importlib.import_module(BUILT[name])
