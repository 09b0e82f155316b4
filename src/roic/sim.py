"""ngspice runs of the benches on a schematic netlist"""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def models(process):
    """The kit's model library line for a transistor corner with typical passives."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SimulationError(f"model library {library} is missing")
    return f".lib {library} {process}"


def run(bench, netlist, folder, process="tt", temp=27, vdd=3.3, minutes=5):
    """Run a bench deck on a netlist at one corner in folder; return every "name = number" it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(bench).read_text().split("\n", 1)
    deck = folder / Path(bench).name
    deck.write_text("\n".join([body[0], models(process), f".temp {temp}", f".param vdd={vdd}",
                               f".include {Path(netlist).resolve()}", body[1]]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran out of its {minutes} minutes") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"ngspice failed on {deck}; see {folder / 'ngspice.out'}")
    return parse(result.stdout)


def parse(text):
    """{name: value} of the figure lines; a name printed twice keeps its last value."""
    return {match[1].lower(): float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def figure(figures, name):
    if name not in figures:
        raise SimulationError(f"the run printed no figure {name}")
    return figures[name]
