# Fault bench netlist of a bootstrapped driver

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pokick import pockets, spice
from pokick.own_netlist import JUNCTIONS

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/extract.tcl"
MAGICRC = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

# Drawn sizes are rounded to 1 nm, both in the own netlist's figures and here
SIZE_TOLERANCE_UM = 0.0005


class FaultNetlistError(Exception):
    pass


# Schematic ports

def schematic_ports(path, cell):
    try:
        _, ports, _ = spice.read_cell(path, cell)
    except spice.SpiceError as error:
        raise FaultNetlistError(str(error)) from None
    if not ports:
        raise FaultNetlistError(f"{path}: subcircuit {cell} has no ports")
    return ports


def reorder(ports, wanted):
    """The ports in the order of wanted, each spelled as in ports."""
    spelling = {port.lower(): port for port in ports}
    if len(spelling) != len(ports) or sorted(spelling) != sorted(port.lower() for port in wanted):
        raise FaultNetlistError(f"ports {' '.join(ports)} are not the schematic's {' '.join(wanted)}")
    return [spelling[port.lower()] for port in wanted]


# Own netlist's figures

def pocket_sizes(text):
    """Length and width in um from an element's sizes, such as 'l=14.290u w=6.660u'."""
    match = re.fullmatch(r"l=([0-9.]+)u w=([0-9.]+)u", str(text).strip())
    if not match:
        raise FaultNetlistError(f"pocket sizes {text!r} are not 'l=Lu w=Wu'")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise FaultNetlistError(f"pocket sizes {text!r} are not numbers") from None


def read_own(path, cell):
    """Drawn pocket sizes in um and junction capacitances in F from the own netlist's figures."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise FaultNetlistError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FaultNetlistError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise FaultNetlistError(f"{path}: not a table of figures")
    if report.get("cell") != cell:
        raise FaultNetlistError(f"{path}: figures of {report.get('cell')!r}, not {cell}")
    sizes, values = {}, {}
    for side in JUNCTIONS:
        try:
            drawn = report["pockets"][side]
            value = report["capacitance_ff"][side]
        except (KeyError, TypeError):
            raise FaultNetlistError(f"{path}: no pocket size or capacitance of side {side}") from None
        sizes[side] = pocket_sizes(drawn)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise FaultNetlistError(f"{path}: capacitance of side {side} is {value!r}, not a positive number of fF")
        values[side] = value * 1e-15
    return sizes, values


def check_pockets(own, drawn, path, gds):
    for side in JUNCTIONS:
        length, width = own[side]
        pocket = drawn[side]
        if abs(length - pocket.length) > SIZE_TOLERANCE_UM or abs(width - pocket.width) > SIZE_TOLERANCE_UM:
            raise FaultNetlistError(f"{path} has the {side.upper()} pocket at l={length:.3f}u w={width:.3f}u, "
                                    f"but {gds} draws it at {pocket.element()}; rebuild the own netlist")


# Magic

def run_magic(gds, cell, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}.spice"
    out.unlink(missing_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / MAGICRC
    if not rcfile.is_file():
        raise FaultNetlistError(f"{rcfile}: no such file")
    environment = dict(os.environ, EXTRACT_GDS=str(Path(gds).resolve()), EXTRACT_CELL=cell, EXTRACT_OUT=out.name)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    print(f"fault_netlist: {' '.join(command)} in {work}")
    with open(work / "magic.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FaultNetlistError(f"cannot start magic: {error.strerror}") from None
    text = (work / "magic.log").read_text(errors="replace")

    # Refuse a GDS that Magic read only in part, which it reports without stopping
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(extract: )?error", line, re.I)]
    if result.returncode != 0 or errors:
        raise FaultNetlistError(f"magic failed in {work} ({'; '.join(errors[:3]) or f'exit {result.returncode}'})")
    if not out.is_file():
        raise FaultNetlistError(f"magic wrote no {out}")
    return out


# Netlist

def fault_text(magic, cell, schematic, values, own):
    """Magic's netlist with the schematic's port order and the two junction capacitors."""
    try:
        text, ports, body = spice.read_cell(magic, cell)
    except spice.SpiceError as error:
        raise FaultNetlistError(str(error)) from None
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(starts) != 1 or len(ends) != 1:
        raise FaultNetlistError(f"{magic}: not one subcircuit {cell}")

    # Check the devices and the boosted nets
    nets = set()
    for line in body:
        found = spice.element_nets(line)
        if found is None:
            raise FaultNetlistError(f"{magic}: {line.split()[0]} is neither a device (X, M) nor a wiring "
                                    f"capacitor (C): {line!r}")
        nets.update(found)
    if not any(line[0].upper() in "XM" for line in body):
        raise FaultNetlistError(f"{magic}: subcircuit {cell} has no device")
    taken = [line.split()[0] for line in body if line.split()[0].upper() in ("CJP", "CJN")]
    if taken:
        raise FaultNetlistError(f"{magic}: Magic's netlist already has {', '.join(taken)}")
    spelling = {word.lower(): word for line in body for word in line.split()[1:]}
    for side, junction in JUNCTIONS.items():
        if side not in nets:
            raise FaultNetlistError(f"{magic}: no net {side.upper()} for {junction['name']}; is it labelled?")

    # Replace the port list, continuation lines included
    ordered = reorder(ports, schematic)
    rest = starts[0] + 1
    while rest < len(lines) and lines[rest].startswith("+"):
        rest += 1
    rails = {port.lower(): port for port in ordered}
    added = []
    for side, junction in JUNCTIONS.items():
        rail = rails.get(junction["rail"].lower())
        if rail is None:
            raise FaultNetlistError(f"{magic}: no port {junction['rail']} for {junction['name']}")
        added += [f"* {junction['name']}, the own netlist's value in {own}",
                  f"{junction['name']} {spelling[side]} {rail} {values[side]:.6g}"]
    title = [f"* {cell}, Magic's flat extraction with its pocket junctions, written by python3 -m pokick.fault_netlist"]
    subckt = [f".subckt {cell} {' '.join(ordered)}"]
    body_lines = [extracted_device(line) for line in lines[rest:ends[0]]]
    return "\n".join(title + lines[:starts[0]] + subckt + body_lines + added + lines[ends[0]:]) + "\n"


def extracted_device(line):
    """A kit transistor line with pre_layout=0, as signoff's extracted netlist gives it.

    The kit's models otherwise add an estimate of the overlap and fringe capacitance
    that the extraction already holds, which lowers k by about 0.04.
    """
    words = line.split()
    if not words or words[0][0].upper() != "X" or any(word.lower().startswith("pre_layout=") for word in words):
        return line
    models = [word for word in words[1:] if "=" not in word]
    if models and models[-1].lower().startswith("sg13_"):
        return f"{line} pre_layout=0"
    return line


def build(cell, gds, schematic, own, work, out):
    out = Path(out)

    # Check the own netlist's pockets against the drawn ones
    sizes, values = read_own(own, cell)
    try:
        drawn = pockets.drawn(gds, cell)
    except pockets.PocketError as error:
        raise FaultNetlistError(str(error)) from None
    check_pockets(sizes, drawn, own, gds)
    print("fault_netlist: " + ", ".join(f"{junction['name']} = {values[side] * 1e15:.2f} fF at the drawn "
                                        f"{drawn[side].element()}" for side, junction in JUNCTIONS.items()))

    # Extract and add the junctions
    wanted = schematic_ports(schematic, cell)
    magic = run_magic(gds, cell, work)
    text = fault_text(magic, cell, wanted, values, own)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"fault_netlist: wrote {out} with ports {' '.join(wanted)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's flat extraction of a driver with its pocket junctions")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, help="the CDL whose port order the netlist takes")
    parser.add_argument("--own", required=True, help="the own netlist's figures, with pocket sizes and junctions")
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.cell, arguments.gds, arguments.schematic, arguments.own, arguments.work, arguments.out)
    except FaultNetlistError as error:
        print(f"fault_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
