# Row deck driver

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pokick import config, devices

RULES = ("thickgateox", "thin_oxide", "pocket")
COUNTED = (*RULES, "capacitors")
DECK = "decks/hvrow.drc"

# Stop a hung KLayout. A deck run takes a few seconds.
KLAYOUT_TIMEOUT = 300


class RowDeckError(Exception):
    pass


@dataclass(frozen=True)
class RowCell:
    name: str
    layout: Path
    schematic: Path


@dataclass(frozen=True)
class Result:
    cell: str
    counts: dict
    markers: dict


# Configuration

def read_config(root, path):
    """[library] and the [[cell]] entries of a configuration and of the files that it includes."""
    try:
        found = config.documents(path, root)
    except config.ConfigError as error:
        raise RowDeckError(str(error)) from None

    # Let a file's own [library] keys win over those of the files that it includes
    library, entries = {}, []
    for _, data in found:
        library = dict(data.get("library", {})) | library
        entries += data.get("cell", [])
    return library, entries


# A [[cell]] whose layout is "" is on schematic only, and has no layers to check yet
def row_cells(root, path):
    """The drawn row cells of a configuration with the layout and schematic of each, and the undrawn ones' names."""
    library, entries = read_config(root, path)
    own = {}
    for entry in entries:
        if "name" not in entry:
            raise RowDeckError(f"{path}: a [[cell]] has no name")
        own[entry["name"]] = entry
    names = list(dict.fromkeys([*library.get("cells", []), *own]))
    found, undrawn = [], []
    for name in names:
        settings = library | own.get(name, {})
        if not settings.get("row", True):
            continue
        if own.get(name, {}).get("layout") == "":
            undrawn.append(name)
            continue
        views = {}
        for view in ("layout", "schematic"):
            pattern = settings.get(view)
            if not pattern:
                raise RowDeckError(f"{path}: row cell {name} has no {view}, so the row deck can't check it")
            views[view] = Path(root) / pattern.format(cell=name)
        found.append(RowCell(name, views["layout"], views["schematic"]))
    if not found:
        raise RowDeckError(f"{path} lists no drawn row cell")
    return found, undrawn


# Capacitors in a netlist

def capacitors_of(path, cell):
    """Boost capacitors of a cell: MOS devices whose drain, source and body are one net, as (model, gate, net)."""
    try:
        found = devices.mos_devices(path, cell)
    except devices.DevicesError as error:
        raise RowDeckError(str(error)) from None
    return [(device.model, device.gate, device.drain) for device in found
            if device.drain == device.source == device.body]


# Deck runs

def read_result(path, cell):
    """Counts and markers of a result file that the deck wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RowDeckError(f"{cell}: the deck wrote no result file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RowDeckError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not lines or lines[0] != f"cell {cell}":
        raise RowDeckError(f"{path}: the first line is not 'cell {cell}'")
    if lines[-1] != "end":
        raise RowDeckError(f"{path}: the last line is not 'end', so the result is cut short")
    counts, markers = {}, {name: [] for name in COUNTED}
    number = r"-?\d+(?:\.\d+)?"
    for index, line in enumerate(lines[1:-1], start=2):
        count = re.fullmatch(rf"({'|'.join(COUNTED)}) (\d+)", line)
        marker = re.fullmatch(rf"marker ({'|'.join(COUNTED)})((?: {number}){{4}})", line)
        if count and count[1] not in counts:
            counts[count[1]] = int(count[2])
        elif marker:
            markers[marker[1]].append(tuple(float(value) for value in marker[2].split()))
        else:
            raise RowDeckError(f"{path}:{index}: unparsed line {line!r}")
    if missing := [name for name in COUNTED if name not in counts]:
        raise RowDeckError(f"{path}: no line for {', '.join(missing)}")
    for name in COUNTED:
        if len(markers[name]) != counts[name]:
            raise RowDeckError(f"{path}: {name} counts {counts[name]} but lists {len(markers[name])} markers")
    return Result(cell, counts, markers)


def first_error(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return "no log"
    errors = [line.strip() for line in lines if line.strip().startswith("ERROR")]
    return (errors or [line.strip() for line in lines if line.strip()][-1:] or ["an empty log"])[0]


def run_deck(klayout, deck, gds, cell, folder):
    """Run the deck on one cell in the folder, with a TMPDIR of its own, and read its result."""
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise RowDeckError(f"{cell}: no GDS at {gds}")
    if not os.access(gds, os.R_OK):
        raise RowDeckError(f"{cell}: {gds} can't be read")
    scratch = folder / "tmp" / cell
    scratch.mkdir(parents=True, exist_ok=True)
    result, log = folder / f"{cell}.result", folder / f"{cell}.log"

    # Remove an old result, so that a run which writes none can't pass for one that did
    result.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(Path(deck).resolve()), "-rd", f"gds={gds.resolve()}", "-rd", f"cell={cell}",
               "-rd", f"result={result.resolve()}"]
    environment = dict(os.environ, TMPDIR=str(scratch.resolve()))
    try:
        with log.open("w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                  timeout=KLAYOUT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RowDeckError(f"{cell}: klayout ran over {KLAYOUT_TIMEOUT} s; see {log}") from None
    except OSError as error:
        raise RowDeckError(f"{cell}: can't start {klayout}: {error.strerror}") from None
    if done.returncode < 0:
        try:
            cause = signal.Signals(-done.returncode).name
        except ValueError:
            cause = f"signal {-done.returncode}"
        raise RowDeckError(f"{cell}: klayout was killed by {cause}; see {log}")
    if done.returncode:
        raise RowDeckError(f"{cell}: klayout exited with {done.returncode}: {first_error(log)}; see {log}")
    return read_result(result, cell)


# Cell checks

def check_cell(klayout, deck, row_cell, folder, netlist=None):
    """Run the deck on a row cell and hold its capacitors to the schematic, and to signoff's netlist if given."""
    result = run_deck(klayout, deck, row_cell.layout, row_cell.name, folder)
    schematic = capacitors_of(row_cell.schematic, row_cell.name)
    drawn = result.counts["capacitors"]
    if drawn != len(schematic):
        raise RowDeckError(f"{row_cell.name}: the deck finds {drawn} boost capacitors and {row_cell.schematic} "
                           f"holds {len(schematic)}")

    # Join the fingers that extraction splits a capacitor into
    if netlist:
        simulated = set(capacitors_of(netlist, row_cell.name))
        if len(simulated) != len(set(schematic)):
            raise RowDeckError(f"{row_cell.name}: {netlist} holds {len(simulated)} distinct boost capacitors where "
                               f"{row_cell.schematic} holds {len(set(schematic))}")
    return result


# Bench command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.hvrow")
    parser.add_argument("config", help="the signoff configuration whose row cells are checked")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--deck", help=f"the row deck, default {DECK} under the root")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or None,
                        help="folder for results and logs, default $SIGNOFF_DIR or build/hvrow/CONFIG")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="the netlist that signoff simulates, default $SIGNOFF_NETLIST")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="KLayout runs at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs needs at least 1")
    root = Path(arguments.root)
    deck = Path(arguments.deck) if arguments.deck else root / DECK
    work = Path(arguments.work) if arguments.work else root / "build" / "hvrow" / Path(arguments.config).stem

    # Find KLayout and the deck
    klayout = os.environ.get("KLAYOUT") or "klayout"
    if shutil.which(klayout) is None:
        print(f"hvrow: error: klayout is not found as {klayout!r}; put it on the PATH or name it in $KLAYOUT",
              file=sys.stderr)
        return 1
    if not deck.is_file():
        print(f"hvrow: error: no row deck at {deck}", file=sys.stderr)
        return 1
    try:
        cells, undrawn = row_cells(root, arguments.config)
    except RowDeckError as error:
        print(f"hvrow: error: {error}", file=sys.stderr)
        return 1
    for name in undrawn:
        print(f"hvrow: {name} is on schematic only, so the row deck has no layer of it to check")
    work.mkdir(parents=True, exist_ok=True)
    print(f"hvrow: {len(cells)} row cells of {arguments.config}, results in {work}")
    if not arguments.netlist:
        print("hvrow: no netlist given, so the capacitors are not checked against a simulated netlist")

    # Run the cells side by side, and go on past a failed one so that every failure is printed
    def check(row_cell):
        try:
            return check_cell(klayout, deck, row_cell, work, arguments.netlist)
        except RowDeckError as error:
            return error

    with ThreadPoolExecutor(min(arguments.jobs, len(cells))) as pool:
        results = list(pool.map(check, cells))
    totals, failed = dict.fromkeys(RULES, 0), []
    for row_cell, result in zip(cells, results):
        if isinstance(result, RowDeckError):
            failed.append(row_cell.name)
            print(f"hvrow: error: {result}", file=sys.stderr)
            continue
        counts = ", ".join(f"{rule} {result.counts[rule]}" for rule in RULES)
        print(f"hvrow: {row_cell.name}: {counts}, {result.counts['capacitors']} boost capacitors as in its schematic")
        for rule in RULES:
            totals[rule] += result.counts[rule]
            for box in result.markers[rule]:
                print(f"hvrow: {row_cell.name}: {rule} at " + " ".join(f"{value:.3f}" for value in box))

    # Print no figure when a cell could not be checked, because a zero would read as a pass
    if failed:
        print(f"hvrow: error: {len(failed)} of {len(cells)} cells not checked: {', '.join(failed)}", file=sys.stderr)
        return 1
    for rule in RULES:
        print(f"hvrow_{rule} = {totals[rule]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
