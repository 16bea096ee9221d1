# Boost row of the driver bench on Magic's extraction

import argparse
import math
import shutil
import sys
from pathlib import Path

from pokick import config as configuration
from pokick import drivers, spice
from pokick.characterise import CharacteriseError, read_corners
from pokick.fault_netlist import FaultNetlistError, read_own, schematic_ports
from pokick.measure import MeasureError
from pokick.own_netlist import JUNCTIONS

BENCH = "drivers"

# The netlist prints each junction to six digits
VALUE_TOLERANCE = 1e-5


class FaultBenchError(Exception):
    pass


def broken_line(spec):
    """The one line that a broken row prints, which the command fault's says names."""
    return f"fault_bench: [[spec]] {spec} is broken"


# Netlist

def read_netlist(path, cell, ports):
    """The pocket junctions of the cell's netlist, which must have the schematic's ports."""
    try:
        _, found, body = spice.read_cell(path, cell)
    except spice.SpiceError as error:
        raise FaultBenchError(str(error)) from None
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise FaultBenchError(f"{path}: ports {' '.join(found)} where the schematic has {' '.join(ports)}")
    if not any(line[0].upper() in "XM" for line in body):
        raise FaultBenchError(f"{path}: subcircuit {cell} has no device")

    # Take each junction's one capacitor
    values = {}
    for side, junction in JUNCTIONS.items():
        name, rail = junction["name"], junction["rail"].lower()
        lines = [line for line in body if line.split()[0].upper() == name]
        if len(lines) != 1:
            raise FaultBenchError(f"{path}: {len(lines)} capacitors {name}, not one")
        words = lines[0].split()
        if len(words) < 4 or sorted(word.lower() for word in words[1:3]) != sorted([side, rail]):
            raise FaultBenchError(f"{path}: {name} does not join {side.upper()} and {rail.upper()}: {lines[0]!r}")
        try:
            values[side] = spice.spice_number(words[3])
        except spice.SpiceError as error:
            raise FaultBenchError(f"{path}: {name}: {error}") from None
        if not values[side] > 0:
            raise FaultBenchError(f"{path}: {name} is {words[3]}, not a positive capacitance")
    return values


def check_junctions(found, own, path, own_path):
    for side, junction in JUNCTIONS.items():
        if abs(found[side] - own[side]) > VALUE_TOLERANCE * own[side]:
            raise FaultBenchError(f"{path} has {junction['name']} = {found[side]:.6g} F where {own_path} gives "
                                  f"{own[side]:.6g} F; rebuild the netlist")


# Spec row

def read_row(config, spec, cell, figure):
    """The row's limit and the corners that it judges."""
    try:
        row = configuration.spec_row(config, spec, f"{BENCH}.{cell}_{figure}")
        corners = read_corners(config)
    except (configuration.ConfigError, CharacteriseError) as error:
        raise FaultBenchError(str(error)) from None
    limit = {key: row[key] for key in ("min", "max") if key in row}
    if not limit or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in limit.values()):
        raise FaultBenchError(f"{config}: [[spec]] {spec} has no numeric min or max")
    for key in ("at", "samples"):
        if key in row:
            raise FaultBenchError(f"{config}: [[spec]] {spec} sets {key}, which the fault bench does not run")
    judged = row.get("corners", list(corners))
    if not isinstance(judged, list) or not judged:
        raise FaultBenchError(f"{config}: [[spec]] {spec} judges no corner")
    unknown = [name for name in judged if name not in corners]
    if unknown:
        raise FaultBenchError(f"{config}: [[spec]] {spec} names corners {', '.join(map(str, unknown))}, "
                              f"which are not defined")
    return limit, {name: corners[name] for name in judged}


# Verdict

def breaks(value, limit):
    """Whether a value lies outside a spec row's limit, a value on the limit passing."""
    return value < limit.get("min", value) or value > limit.get("max", value)


def broken_corners(results, limit):
    """The corners whose value breaks the limit, in the order of results."""
    return [name for name, value in results.items() if breaks(value, limit)]


def describe(limit):
    return " and ".join(f"{key} {value:g}" for key, value in limit.items())


# Decks

def cells_text(netlists):
    """One file with each cell's netlist, keyed by the cell that it must define."""
    parts = ["* The cells of the fault bench"]
    for cell, path in netlists.items():
        try:
            text, _, _ = spice.read_cell(path, cell)
        except spice.SpiceError as error:
            raise FaultBenchError(str(error)) from None
        parts.append(text.rstrip())
    return "\n\n".join(parts) + "\n"


def corner_deck(name, corner, bench, netlists):
    """The kit's header of the corner, the cells and the bench without its title line or the cells that it lacks."""
    try:
        driven = [cell for cell in spice.bench_cells(spice.bench_body(bench)) if cell in netlists]
        return spice.bench_deck(spice.kit_header(name, corner), ["cells.spice"], bench, cells=driven)
    except spice.SpiceError as error:
        raise FaultBenchError(str(error)) from None


# Runs

def run_corner(name, corner, deck, cells, cell, figure, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Write the deck as run.sp as well, since the charge-sharing simulation reads its header there
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    print(f"fault_bench: {name}: running ngspice at {corner['vdd']:g} V and {corner['temp']:g} C in {folder}")
    try:
        spice.run_ngspice(folder, deck, output=f"drivers_{cell}.txt")
    except (spice.SpiceError, MeasureError) as error:
        raise FaultBenchError(str(error)) from None

    # Measure as the driver bench's post script does
    print(f"fault_bench: {name}: measuring {cell} with pokick.drivers")
    try:
        run = drivers.read_run(folder / f"drivers_{cell}.txt", corner["vdd"], bootstrapped=True)
        figures = drivers.measure_run(run)
    except drivers.PartialMeasure as error:
        print(f"fault_bench: {name}: pokick.drivers measured the first run only: {error}")
        figures = error.figures
    except MeasureError as error:
        raise FaultBenchError(f"pokick.drivers can't measure {cell}: {error}") from None
    (folder / "figures.txt").write_text("".join(f"{cell}_{key} = {value:.6g}\n" for key, value in figures.items()))
    if figure not in figures:
        raise FaultBenchError(f"pokick.drivers measured no {cell}_{figure}")
    if not math.isfinite(figures[figure]):
        raise FaultBenchError(f"{cell}_{figure} is {figures[figure]}")
    return figures[figure]


def main(argv=None):
    parser = argparse.ArgumentParser(description="a spec row of the driver bench on one netlist of the cell")
    parser.add_argument("netlist", help="the cell's netlist, with its pocket junctions as CJP and CJN")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="the CDL whose port order the netlist must have")
    parser.add_argument("--own", required=True, help="the own netlist's figures, whose junctions the netlist holds")
    parser.add_argument("--cells", nargs="+", required=True, help="netlists of the bench's other cells, as CELL.spice")
    parser.add_argument("--bench", required=True, help="the driver bench deck")
    parser.add_argument("--config", required=True, help="the signoff configuration with the spec row")
    parser.add_argument("--spec", required=True, help="the [[spec]] row to judge")
    parser.add_argument("--figure", required=True, help="the row's figure without the cell prefix, such as n_k")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    cell, figure = arguments.cell, arguments.figure

    # Read the row, the netlist and the decks
    try:
        limit, corners = read_row(arguments.config, arguments.spec, cell, figure)
        print(f"fault_bench: [[spec]] {arguments.spec} judges {cell}_{figure} against {describe(limit)} "
              f"at {', '.join(corners)}")
        ports = schematic_ports(arguments.schematic, cell)
        found = read_netlist(arguments.netlist, cell, ports)
        _, own = read_own(arguments.own, cell)
        check_junctions(found, own, arguments.netlist, arguments.own)
        netlists = {cell: arguments.netlist}
        for path in arguments.cells:
            netlists[Path(path).stem] = path
        cells = cells_text(netlists)
        decks = {name: corner_deck(name, corner, arguments.bench, netlists) for name, corner in corners.items()}
    except (FaultBenchError, FaultNetlistError) as error:
        print(f"fault_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"fault_bench: {arguments.netlist} has ports {' '.join(ports)}, " + ", ".join(
        f"{junction['name']} = {found[side] * 1e15:.2f} fF" for side, junction in JUNCTIONS.items()))

    # Run every corner, so that one failure still shows the others
    results, failed = {}, []
    for name, corner in corners.items():
        try:
            value = run_corner(name, corner, decks[name], cells, cell, figure, Path(arguments.out) / name)
        except (FaultBenchError, OSError) as error:
            print(f"fault_bench: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        results[name] = value
        verdict = "outside" if breaks(value, limit) else "within"
        print(f"fault_bench: {name}: {cell}_{figure} = {value:.6g}, {verdict} {describe(limit)}")

    # Judge only a complete set of corners, because a run that failed is no verdict
    if failed:
        print(f"fault_bench: error: no {cell}_{figure} at {', '.join(failed)}", file=sys.stderr)
        return 1
    if broken_corners(results, limit):
        print(broken_line(arguments.spec))
        return 1
    print(f"fault_bench: [[spec]] {arguments.spec} holds at {', '.join(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
