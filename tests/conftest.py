"""Shared test set-up"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "column.yaml"


def run_roic(*args, cwd=None, env=None):
    """Run the command line in a fresh interpreter and return the completed process."""
    return subprocess.run([sys.executable, "-m", "roic", *map(str, args)], capture_output=True, text=True,
                          cwd=cwd, env=env)


@pytest.fixture(scope="session")
def default_build(tmp_path_factory):
    """One build of the default column, shared by the tests that only read it."""
    out = tmp_path_factory.mktemp("default") / "build"
    print(f"building the default column into {out}")
    result = run_roic("build", "--kit", "sky130A", "--spec", SPEC, "--split", 2, "--out", out)
    assert result.returncode == 0, result.stderr
    return out / "sky130A" / "n2"


@pytest.fixture(scope="session")
def sg13g2_build(tmp_path_factory):
    """One build of the SG13G2 column at N = 2, shared by the tests that only read it."""
    out = tmp_path_factory.mktemp("sg13g2") / "build"
    print(f"building the SG13G2 column into {out}")
    result = run_roic("build", "--kit", "ihp-sg13g2", "--spec", SPEC, "--split", 2, "--out", out)
    assert result.returncode == 0, result.stderr
    return out / "ihp-sg13g2" / "n2"
