"""roic command line"""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import kits, spec
from .layout.draw import LayoutError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise spec.SpecError(message)


def main(argv=None):
    parser = Parser(prog="roic", description="Generate the column readout for one kit, spec and split ratio.")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write netlists, GDS and the build report")
    build.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    build.add_argument("--spec", required=True, help="YAML description of the column")
    build.add_argument("--split", required=True, nargs="+", help="N = 1 + C1/C2: 1, 2, 4 or 8; several build together")
    build.add_argument("--out", default="build", help="output folder (default build)")
    try:
        options = parser.parse_args(argv)
        kit = kits.load(options.kit)
        splits = list(dict.fromkeys(spec.check_split(value) for value in options.split))
        description = spec.load(options.spec, kit.NAME)
        target = Path(options.out) / kit.NAME

        # build in a scratch folder, so a failure leaves nothing under the output folder
        from .build import build as run_build
        with tempfile.TemporaryDirectory(prefix="roic-") as scratch:
            written = run_build(kit, description, splits, scratch)
            for split in splits:
                folder = target / f"n{split}"
                if folder.exists():
                    shutil.rmtree(folder)
                folder.parent.mkdir(parents=True, exist_ok=True)
                shutil.copytree(Path(scratch) / f"n{split}", folder)
    except (spec.SpecError, kits.KitError, LayoutError) as error:
        print(f"roic: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"roic: wrote {target / Path(path).relative_to(scratch)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
