# Driver bench on a faulty extraction

import argparse
import re
import shutil
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from pokick import config as configuration
from pokick import drivers
from pokick.characterise import CharacteriseError, read_corners, run_ngspice
from pokick.charge_sharing import read_subckt, rename_nets
from pokick.measure import MeasureError

SIZES = ("w", "l", "ng", "nf", "m")
SPLIT = "_split"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FaultBenchError(Exception):
    pass


# Numbers

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise FaultBenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# Netlists

@dataclass
class Device:
    name: str
    nets: list
    model: str
    sizes: dict


@dataclass
class Netlist:
    path: Path
    ports: list
    devices: list
    lines: list


def parse_device(path, line):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[1:first], words[first:]
    if len(positional) < 3:
        raise FaultBenchError(f"{path}: device line without two nets and a model: {line!r}")
    if any("=" not in word for word in parameters):
        raise FaultBenchError(f"{path}: a net or model after a parameter: {line!r}")
    sizes = {}
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value:
            raise FaultBenchError(f"{path}: parameter {word!r} has no name or no value: {line!r}")
        if key.lower() in SIZES:
            sizes[key.lower()] = spice_number(value)
    return Device(words[0], positional[:-1], positional[-1], sizes)


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FaultBenchError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FaultBenchError(f"{path}: not a text netlist") from None
    try:
        ports, body = read_subckt(text, cell)
    except MeasureError as error:
        raise FaultBenchError(f"{path}: {error}") from None

    devices = []
    for line in body:
        kind = line[0].upper()
        if kind in "XM":
            devices.append(parse_device(path, line))
        elif kind == "C":
            words = line.split()
            if len(words) < 4:
                raise FaultBenchError(f"{path}: capacitor line without two nets and a value: {line!r}")
            spice_number(words[3])
        else:
            raise FaultBenchError(f"{path}: {line.split()[0]} is neither a device (X, M) nor a wiring "
                                  f"capacitor (C): {line!r}")
    if not devices:
        raise FaultBenchError(f"{path}: subcircuit {cell} has no device")
    return Netlist(path, ports, devices, body)


# Net names from the good extraction

@dataclass
class Naming:
    names: dict
    splits: list
    loose: list


def terminal_counts(netlist):
    counts, order = Counter(), {}
    for device in netlist.devices:
        for net in device.nets:
            counts[net.lower()] += 1
            order.setdefault(net.lower(), len(order))
    return counts, order


def check_alignment(good, faulty):
    if len(good.devices) != len(faulty.devices):
        raise FaultBenchError(f"{faulty.path} has {len(faulty.devices)} devices where {good.path} has "
                              f"{len(good.devices)}, so the two can't be aligned")
    if [port.lower() for port in good.ports] != [port.lower() for port in faulty.ports]:
        raise FaultBenchError(f"{faulty.path} has ports {' '.join(faulty.ports)} where {good.path} has "
                              f"{' '.join(good.ports)}")
    for number, (ours, theirs) in enumerate(zip(good.devices, faulty.devices), start=1):
        where = f"device {number} ({theirs.name} in {faulty.path}, {ours.name} in {good.path})"
        if ours.model.lower() != theirs.model.lower():
            raise FaultBenchError(f"{where}: model {theirs.model} where the good netlist has {ours.model}")
        if len(ours.nets) != len(theirs.nets):
            raise FaultBenchError(f"{where}: {len(theirs.nets)} terminals where the good netlist has "
                                  f"{len(ours.nets)}")
        if ours.sizes.keys() != theirs.sizes.keys() or any(
                abs(ours.sizes[key] - theirs.sizes[key]) > 1e-9 * abs(ours.sizes[key]) for key in ours.sizes):
            raise FaultBenchError(f"{where}: sizes {theirs.sizes} where the good netlist has {ours.sizes}")


def name_nets(good, faulty):
    """Names for the faulty netlist's nets, taken from the good netlist by aligned devices."""
    check_alignment(good, faulty)

    # Pair the nets terminal by terminal
    spelling, good_of, faulty_of = {}, {}, {}
    for ours, theirs in zip(good.devices, faulty.devices):
        for good_net, faulty_net in zip(ours.nets, theirs.nets):
            spelling.setdefault(good_net.lower(), good_net)
            good_of.setdefault(faulty_net.lower(), set()).add(good_net.lower())
            faulty_of.setdefault(good_net.lower(), []).append(faulty_net.lower())

    # Refuse a short, since one faulty net would need two names
    for faulty_net, joined in good_of.items():
        if len(joined) > 1:
            raise FaultBenchError(f"net {faulty_net} of {faulty.path} joins nets "
                                  f"{', '.join(sorted(spelling[net] for net in joined))} of {good.path}, "
                                  f"a short that the bench can't name")

    # Keep each port on its own name
    ports = {port.lower() for port in good.ports}
    for port in ports:
        if port in good_of and good_of[port] != {port}:
            raise FaultBenchError(f"port {port} of {faulty.path} lands on net "
                                  f"{spelling[next(iter(good_of[port]))]} of {good.path}")

    # Give a split net's name to its piece with most device terminals, the first in device order on a tie
    counts, order = terminal_counts(faulty)
    names, splits = {}, []
    for good_net, pieces in faulty_of.items():
        pieces = sorted(set(pieces), key=lambda net: (-counts[net], order[net]))
        if good_net in ports:
            kept = good_net if good_net in pieces else None
        else:
            kept = pieces[0]
        if kept is not None:
            names[kept] = spelling[good_net]
        others = [piece for piece in pieces if piece != kept]
        for index, piece in enumerate(others, start=1):
            names[piece] = f"{spelling[good_net]}{SPLIT}{index}"
        if others:
            splits.append((spelling[good_net], [(piece, names[piece], counts[piece])
                                                for piece in ([kept] if kept else []) + others]))

    # Keep the extracted names of nets that touch capacitors only
    loose = []
    for line in faulty.lines:
        if line[0].upper() == "C":
            for net in line.split()[1:3]:
                if net.lower() not in names and net.lower() not in ports and net.lower() not in loose:
                    loose.append(net.lower())
                    names[net.lower()] = net
    taken = Counter(name.lower() for name in names.values())
    clashes = sorted(name for name, count in taken.items() if count > 1)
    if clashes:
        raise FaultBenchError(f"renaming {faulty.path} gives {', '.join(clashes)} to more than one net")
    return Naming(names, splits, loose)


def named_subckt(cell, faulty, naming):
    lines = [f"* {cell}, faulty extraction with its nets named after the good one",
             f".subckt {cell} {' '.join(faulty.ports)}"]
    lines += [rename_nets(line, naming.names) for line in faulty.lines]
    return "\n".join(lines + [f".ends {cell}"])


# Bench folder of one corner

def replace_subckt(text, cell, subckt):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", re.I | re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise FaultBenchError(f"cells.spice holds {len(found)} subcircuits {cell}, not one")
    return pattern.sub(lambda _: subckt, text)


def deck_supply(text):
    values = {spice_number(value) for value in re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.I | re.M)}
    if not values:
        raise FaultBenchError("run.sp sets no vdd")
    if len(values) > 1:
        raise FaultBenchError(f"run.sp sets vdd to {' and '.join(f'{value:g}' for value in sorted(values))}")
    return values.pop()


def prepare_corner(source, folder, cell, subckt, supply):
    source, folder = Path(source), Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise FaultBenchError(f"{source / name}: no such file")

    # Copy the signoff run without its results
    results = shutil.ignore_patterns("drivers_*.txt", "*.log", "*.log.cmd", "charge_sharing")
    shutil.copytree(source, folder, ignore=results, dirs_exist_ok=True)
    for stale in folder.glob("drivers_*.txt"):
        stale.unlink()

    # Keep the deck as signoff ran it, bare driver included, so that the good
    # extraction gives signoff's figures to the last digit; change only the cell
    deck = (folder / "run.sp").read_text()
    found = deck_supply(deck)
    if abs(found - supply) > 1e-9:
        raise FaultBenchError(f"{source / 'run.sp'} runs at {found:.4g} V where the corner's vdd is {supply:.4g} V")
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(replace_subckt(cells, cell, subckt))
    return deck


def floating_nets(log):
    """Nets that ngspice found singular, each with its start in the transient run if printed."""
    nets = dict.fromkeys(re.findall(r"singular matrix:\s+check node (\S+)", log))
    for net in nets:
        match = re.search(rf"^{re.escape(net)}\s+(\S+)\s*$", log, re.M)
        nets[net] = float(match.group(1)) if match else None
    return nets


def simulate(folder, deck, cell, corner):
    folder = Path(folder)

    # Run the same deck as deck.sp, since run_ngspice writes that name, and keep
    # run.sp beside it for the post script's charge-sharing simulation. Add no
    # shunt to a floating net, because that would change the fault, and let
    # ngspice's transient op give such a net its start instead.
    try:
        run_ngspice(folder, deck, output=f"drivers_{cell}.txt")
    except (CharacteriseError, MeasureError) as error:
        log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").exists() else ""
        floating = floating_nets(log)
        errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)][:3]
        text = f"{error}" + (f" ({'; '.join(errors)})" if errors else "")
        if floating:
            text += f"; ngspice found these nets floating: {', '.join(floating)}"
        raise FaultBenchError(text) from None

    log = (folder / "ngspice.log").read_text()
    for net, start in floating_nets(log).items():
        started = f", so its transient op set the start, {start:.4g} V" if start is not None else ""
        print(f"fault_bench: {corner}: ngspice finds no DC path to {net} (singular matrix){started}")


# Limit of the spec row

def read_limit(config, spec, fault, cell, figure):
    try:
        row = configuration.spec_row(config, spec, f"drivers.{cell}_{figure}")
        planted = configuration.named(config, "fault", fault)
    except configuration.ConfigError as error:
        raise FaultBenchError(str(error)) from None
    limit = {key: row[key] for key in ("min", "max") if key in row}
    if not limit or not all(isinstance(value, (int, float)) for value in limit.values()):
        raise FaultBenchError(f"{config}: [[spec]] {spec} has no numeric min or max")
    if planted.get("fails") != f"spec:{spec}":
        raise FaultBenchError(f"{config}: [[fault]] {fault} fails {planted.get('fails')!r}, not 'spec:{spec}'")
    return limit, row.get("corners")


# Verdict

def breaks(value, limit):
    """Whether a value lies outside a spec row's limit, a value on the limit passing."""
    return value < limit.get("min", value) or value > limit.get("max", value)


def terminals(count):
    return f"{count} device terminal" + ("" if count == 1 else "s")


def describe(limit):
    return " and ".join(f"{key} {value:g}" for key, value in limit.items())


def caught_everywhere(results):
    """Whether every corner ran and broke the limit; results maps corner to True, False or an error text."""
    return bool(results) and all(result is True for result in results.values())


# Command

def run_corner(corner, subckt, arguments, supply):
    source = Path(arguments.runs) / corner
    folder = Path(arguments.out) / corner
    print(f"fault_bench: {corner}: copying {source} to {folder}")
    deck = prepare_corner(source, folder, arguments.cell, subckt, supply)

    print(f"fault_bench: {corner}: running ngspice at {supply:.4g} V")
    simulate(folder, deck, arguments.cell, corner)

    print(f"fault_bench: {corner}: measuring {arguments.cell} with pokick.drivers")
    try:
        run = drivers.read_run(folder / f"drivers_{arguments.cell}.txt", supply)
        figures = drivers.measure_run(run)
    except drivers.PartialMeasure as error:
        print(f"fault_bench: {corner}: pokick.drivers measured the first run only: {error}")
        figures = error.figures
    except MeasureError as error:
        raise FaultBenchError(f"pokick.drivers can't measure the faulty {arguments.cell}: {error}") from None
    (folder / "figures.txt").write_text("".join(f"{arguments.cell}_{name} = {value:.6g}\n"
                                                for name, value in figures.items()))
    if arguments.figure not in figures:
        raise FaultBenchError(f"pokick.drivers printed no {arguments.cell}_{arguments.figure}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the driver bench on a faulty extraction that signoff can't probe")
    parser.add_argument("good", help="the good extraction of the cell")
    parser.add_argument("faulty", help="the faulty extraction, with nets named by position")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--runs", required=True,
                        help="the driver bench's folder of the signoff run, with a folder for each corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--config", required=True, help="the signoff configuration with the spec and fault rows")
    parser.add_argument("--spec", required=True, help="the [[spec]] row whose limit the figure must break")
    parser.add_argument("--fault", required=True, help="the [[fault]] row that names the spec row")
    parser.add_argument("--figure", required=True, help="the figure without the cell prefix, such as n_k")
    parser.add_argument("--compare", default="p_k", help="a figure printed beside it")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    figure = f"{arguments.cell}_{arguments.figure}"

    # Read the limit and the corners
    try:
        limit, judged = read_limit(arguments.config, arguments.spec, arguments.fault, arguments.cell,
                                   arguments.figure)
        outside = [corner for corner in arguments.corners if judged is not None and corner not in judged]
        if outside:
            raise FaultBenchError(f"[[spec]] {arguments.spec} is not judged at {', '.join(outside)}")
        corners = read_corners(arguments.config)
        unknown = [corner for corner in arguments.corners if corner not in corners]
        if unknown:
            raise FaultBenchError(f"{arguments.config}: no corner {', '.join(unknown)}")
        print(f"fault_bench: {arguments.fault} must break [[spec]] {arguments.spec}, {figure} {describe(limit)}")

        # Name the faulty nets after the good ones
        print(f"fault_bench: naming the nets of {arguments.faulty} after {arguments.good}")
        good = read_netlist(arguments.good, arguments.cell)
        faulty = read_netlist(arguments.faulty, arguments.cell)
        naming = name_nets(good, faulty)
    except (FaultBenchError, CharacteriseError) as error:
        print(f"fault_bench: error: {error}", file=sys.stderr)
        return 1
    for net, pieces in naming.splits:
        print(f"fault_bench: the fault splits {net} into " + ", ".join(
            f"{name} ({extracted}, {terminals(count)})" for extracted, name, count in pieces))
    for net in naming.loose:
        print(f"fault_bench: {net} touches wiring capacitors only and keeps its extracted name")
    subckt = named_subckt(arguments.cell, faulty, naming)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / f"{arguments.cell}.spice").write_text(subckt + "\n")

    # Run and judge each corner, so that one failure still shows the others
    results = {}
    for corner in arguments.corners:
        try:
            figures = run_corner(corner, subckt, arguments, corners[corner]["vdd"])
        except (FaultBenchError, CharacteriseError, OSError) as error:
            print(f"fault_bench: error: {corner}: {error}", file=sys.stderr)
            print(f"fault_bench: {arguments.fault} not caught at {corner}: the run could not be made")
            results[corner] = str(error)
            continue
        for name in dict.fromkeys([arguments.figure, arguments.compare]):
            if name in figures:
                print(f"{arguments.cell}_{name} = {figures[name]:.6g}")
        print(f"limit: {arguments.spec} {describe(limit)}")
        results[corner] = breaks(figures[arguments.figure], limit)
        if results[corner]:
            print(f"fault_bench: {arguments.fault} caught at {corner}")
        else:
            print(f"fault_bench: {arguments.fault} not caught at {corner}: {figure} meets {describe(limit)}")

    caught = caught_everywhere(results)
    count = sum(result is True for result in results.values())
    print(f"fault_bench: {arguments.fault} caught at {count} of {len(results)} corners "
          f"({', '.join(results)}), " + ("so the fault is caught" if caught else "so the fault is not caught"))
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
