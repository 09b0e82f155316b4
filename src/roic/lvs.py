"""KLayout LVS of SG13G2 cells"""

import argparse
import dataclasses
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

KIT = "ihp-sg13g2"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/klayout/tech/lvs")
NETLIST = "lvs/{cell}.spice"
TIME_LIMIT = 900  # s for one cell; the amplifier takes seconds

MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"

# The deck reads these models as devices only from M, C and R lines
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rsil", "rppd", "rhigh")

# run_lvs.py hands its paths to a shell unquoted
UNSAFE_PATH = re.compile(r"[^\w./+@%=,:-]")

# Log entries of the cross-reference, as report_lvs writes them
LOG_ENTRY = re.compile(r"M\(([EWI]) B\('((?:[^'\\]|\\.)*)'\)\)")

SHOWN_PARAMETERS = ("W", "L", "w", "l", "m")

Status = kdb.NetlistCrossReference


class UsageError(ValueError):
    pass


@dataclasses.dataclass
class Result:
    cell: str
    passed: bool
    found: str
    seconds: float = 0.0

    def line(self):
        verdict = "MATCH" if self.passed else "FAIL"
        return f"lvs {self.cell}: {verdict} {self.found} ({self.seconds:.1f} s)"


def find_cells(folder, netlist=NETLIST):
    """Every cell that has a layout or a netlist in a build folder, sorted."""
    names = {path.stem for path in Path(folder, "gds").glob("*.gds")}
    prefix, suffix = netlist.split("{cell}")
    names |= {str(path.relative_to(folder))[len(prefix):-len(suffix) or None]
              for path in Path(folder).glob(netlist.format(cell="*"))}
    return sorted(names)


def check_cell(cell, folder, runs, deck=DECK, netlist=NETLIST, time_limit=TIME_LIMIT):
    """Run the deck on one cell in a fresh run folder and judge its output."""
    start = time.monotonic()
    folder = Path(folder)
    result = run_deck(cell, folder / "gds" / f"{cell}.gds", folder / netlist.format(cell=cell), Path(runs) / cell,
                      Path(deck), time_limit)
    result.seconds = time.monotonic() - start
    return result


def run_deck(cell, layout, netlist, run, deck, time_limit):
    script = deck / "run_lvs.py"

    # check the inputs and the tools
    for path, what in ((layout, "layout"), (netlist, "netlist")):
        if not path.is_file():
            return Result(cell, False, f"{what} {path} is missing")
    if not script.is_file() or not (deck / "sg13g2.lvs").is_file():
        return Result(cell, False, f"deck not found in {deck}")
    if shutil.which("klayout") is None:
        return Result(cell, False, "klayout is not on PATH")
    for path in (layout, netlist, run):
        if UNSAFE_PATH.search(str(path.resolve())):
            return Result(cell, False, f"path {path} holds characters that the deck's shell command would split")

    # empty the run folder, because the deck appends to an old log
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # run deep, because a flat run joins the port labels of child cells into the names of top nets (IBIAS,REF),
    # which the deck's port check then refuses
    command = [sys.executable, str(script), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--topcell={cell}", f"--run_dir={run.resolve()}", "--run_mode=deep"]
    with open(run / "console.log", "w") as console:
        process = subprocess.Popen(command, stdout=console, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=time_limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return Result(cell, False, f"deck timed out after {time_limit:g} s")
    if code != 0:
        return Result(cell, False, f"deck exited with code {code}: {last_error(run / 'console.log')}")
    return judge(run, cell, netlist)


def last_error(path):
    """The deck's last error line in a console log, or a note that it gave none."""
    errors = [line[line.rfind("ERROR"):].strip() for line in path.read_text(errors="replace").splitlines()
              if "ERROR" in line]
    return errors[-1] if errors else f"no error line in {path}"


def judge(run, cell, netlist=None):
    """Read a finished run's log and report and return its result."""
    log = run / f"{cell}.log"
    report = run / f"{cell}.lvsdb"

    # read the deck's verdict
    if not log.is_file():
        return Result(cell, False, f"deck log {log} is missing")
    text = log.read_text(errors="replace")
    said_match = MATCH in text
    said_no_match = NO_MATCH in text
    if said_match == said_no_match:
        return Result(cell, False, f"deck log {log} holds no single verdict")

    # read the report
    if not report.is_file():
        return Result(cell, False, f"report {report} is missing")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError as error:
        return Result(cell, False, f"report {report} cannot be read: {first_line(error)}")
    layout, reference, xref = database.netlist(), database.reference, database.xref()
    if layout is None or find_circuit(layout, cell) is None:
        return Result(cell, False, f"report {report} has no layout circuit {cell}")
    if reference is None or find_circuit(reference, cell) is None:
        return Result(cell, False, f"the deck read no circuit {cell} from the netlist{x_line_hint(netlist)}")
    if xref is None or xref.circuit_count() == 0:
        return Result(cell, False, f"report {report} holds no comparison")

    # count the objects of every circuit pair
    counts = {"nets": [0, 0], "devices": [0, 0], "pins": [0, 0], "subcircuits": [0, 0]}
    faults = []
    ambiguous = 0
    circuits_match = True
    for pair in xref.each_circuit_pair():
        circuits_match &= pair.status() == Status.Match
        circuit = (pair.second() or pair.first()).name
        for item in xref.each_net_pair(pair):
            good = item.status() in (Status.Match, Status.MatchWithWarning)
            counts["nets"][not good] += 1
            ambiguous += item.status() == Status.MatchWithWarning
        for item in xref.each_device_pair(pair):
            good = item.status() == Status.Match
            counts["devices"][not good] += 1
            if not good:
                faults.append(describe_device(item, circuit))
        for kind, pairs in (("pins", xref.each_pin_pair(pair)), ("subcircuits", xref.each_subcircuit_pair(pair))):
            for item in pairs:
                counts[kind][item.status() != Status.Match] += 1
    messages = log_messages(report)
    errors = [message for severity, message in messages if severity == "E"]
    errors += [entry.message for entry in database.each_log_entry() if entry.severity == kdb.LogEntryData.Error]
    hints = [message for severity, message in messages if severity == "I"]

    # report a match only where the log and the report agree
    if said_match and circuits_match and not errors and not any(bad for _good, bad in counts.values()):
        found = ", ".join(plural(good, kind) for kind, (good, _bad) in counts.items() if good)
        if ambiguous:
            found += f", {ambiguous} of the nets matched ambiguously"
        return Result(cell, True, found)
    failed = ", ".join(plural(bad, kind) for kind, (_good, bad) in counts.items() if bad)
    parts = [f"failed {failed}" if failed else "no failed object"]
    parts += faults[:2]
    if errors:
        own = [message for message in errors if not message.startswith("Circuits ")]
        parts.append(f"deck: {(own or errors)[0]}")
    if hints:
        parts.append(f"hint: {hints[0]}")
    if said_match:
        parts.append("the deck's log says match, its report does not")
    return Result(cell, False, "mismatch: " + "; ".join(parts))


def plural(count, noun):
    return f"{count} {noun if count != 1 else noun[:-1]}"


def find_circuit(netlist, name):
    """A circuit by name, whatever its case; the SPICE reader writes names in capitals."""
    return next((circuit for circuit in netlist.each_circuit() if circuit.name.lower() == name.lower()), None)


def describe_device(pair, circuit):
    """A failed device pair with its compared sizes on each side."""
    sides = [(side, device) for side, device in (("netlist", pair.second()), ("layout", pair.first())) if device]
    name = sides[0][1].expanded_name() if sides else "?"
    text = f"{circuit}.{name}" + (f" {sides[0][1].device_class().name}" if sides else "")
    for side, device in sides:
        names = {definition.name for definition in device.device_class().parameter_definitions()}
        sizes = " ".join(f"{key}={device.parameter(key):g}" for key in SHOWN_PARAMETERS if key in names)
        text += f", {side} {sizes}"
    if len(sides) == 1:
        text += f", none in the {'layout' if sides[0][0] == 'netlist' else 'netlist'}"
    return text


def log_messages(report):
    """Severity and text of every log entry in a report's cross-reference."""
    text = report.read_text(errors="replace")
    start = text.find("\nZ(")
    if start < 0:
        return []
    return [(severity, " ".join(message.replace("\\'", "'").replace("\\n", " ").split()))
            for severity, message in LOG_ENTRY.findall(text[start:])]


def x_line_hint(netlist):
    """Name the cause when the netlist calls kit devices as subcircuits."""
    if netlist is None or not netlist.is_file():
        return ""
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.lower() in DEVICE_MODELS for word in words[1:]):
            return f" (X-lines call kit devices, such as '{words[0]}', which the deck reads as empty subcircuits)"
    return ""


def first_line(error):
    return str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__


def default_runs(folder):
    """build/klayout_lvs/KIT/nN for a build folder build/KIT/nN."""
    parents = folder.resolve().parents
    root = parents[1] if len(parents) > 1 else parents[0]
    return root / "klayout_lvs" / KIT / folder.name


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m roic.lvs",
        description="Run the kit's KLayout LVS deck on SG13G2 cells, each gds/CELL.gds of a build folder against "
                    "its netlist with top cell CELL, in a fresh run folder. Exits 1 when any cell does not match or "
                    "cannot be checked, and 2 on a wrong command line.")
    parser.add_argument("kit", help=f"{KIT}, the only kit that this deck serves")
    parser.add_argument("folder", help="build folder of one kit and split, such as build/ihp-sg13g2/n2")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a layout or netlist)")
    parser.add_argument("--runs", help="folder that gets one run folder for each cell (default: "
                                       "build/klayout_lvs/KIT/nN for a build folder build/KIT/nN)")
    parser.add_argument("--deck", default=str(DECK), help=f"folder of run_lvs.py and sg13g2.lvs (default {DECK})")
    parser.add_argument("--netlist", default=NETLIST, help=f"netlist of each cell in the build folder (default {NETLIST})")
    options = parser.parse_args(argv)

    # check the command line
    try:
        folder = Path(options.folder)
        if options.kit != KIT:
            raise UsageError(f"unknown kit {options.kit!r}: this stage runs the {KIT} deck only")
        if not folder.is_dir():
            raise UsageError(f"build folder {folder} does not exist")
        if options.netlist.count("{cell}") != 1:
            raise UsageError(f"netlist pattern {options.netlist!r} must hold {{cell}} once")
        cells = options.cells or find_cells(folder, options.netlist)
        if not cells:
            raise UsageError(f"no layout or netlist in {folder}")
    except UsageError as error:
        print(f"roic.lvs: error: {error}", file=sys.stderr)
        return 2
    runs = Path(options.runs) if options.runs else default_runs(folder)

    # check every cell
    print(f"klayout lvs: {plural(len(cells), 'cells')} of {folder}, run folders in {runs}", flush=True)
    results = []
    for cell in cells:
        result = check_cell(cell, folder, runs, options.deck, options.netlist)
        print(result.line(), flush=True)
        results.append(result)

    # summarize
    failed = [result.cell for result in results if not result.passed]
    summary = f"klayout lvs: {plural(len(results), 'cells')}, {len(results) - len(failed)} match, {len(failed)} fail"
    print(summary + (f": {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
