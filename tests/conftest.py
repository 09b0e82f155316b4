"""Shared test set-up"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "column.yaml"
KITS = ("sky130A", "ihp-sg13g2")
SPLITS = (1, 2, 4, 8)


def run_roic(*args, cwd=None, env=None):
    """Run the command line in a fresh interpreter and return the completed process."""
    return subprocess.run([sys.executable, "-m", "roic", *map(str, args)], capture_output=True, text=True,
                          cwd=cwd, env=env)


@pytest.fixture(scope="session")
def split_builds(tmp_path_factory):
    """Builds of the default column at N = 1, 2, 4 and 8, one command for each kit, made once and shared by the
    tests that only read them."""
    made = {}

    def build(kit, split):
        if kit not in made:
            out = tmp_path_factory.mktemp(f"default-{kit}") / "build"
            print(f"building the default column for {kit} at N = {', '.join(map(str, SPLITS))} into {out}")
            result = run_roic("build", "--kit", kit, "--spec", SPEC, "--split", *SPLITS, "--out", out)
            assert result.returncode == 0, result.stderr
            made[kit] = out / kit
        return made[kit] / f"n{split}"

    return build


@pytest.fixture(scope="session")
def builds(split_builds):
    """The shared build of one kit at N = 2, the default column."""
    return lambda kit: split_builds(kit, 2)


@pytest.fixture(scope="session")
def default_build(builds):
    return builds("sky130A")


@pytest.fixture(scope="session")
def sg13g2_build(builds):
    return builds("ihp-sg13g2")
