# Driver device counts from the schematics

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DRIVERS = ("bsdrv_4", "bsconv_4", "bsee_4")
COUNTED = ("sg13_hv_nmos", "sg13_hv_pmos")

# Element letters that may appear in a driver netlist and are never counted
OTHER_ELEMENTS = ("C", "D", "L", "Q", "R")


class DevicesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def place(self):
        """What a device shares with the fingers that extraction splits it into."""
        return (self.model, self.gate, frozenset((self.drain, self.source)), self.body)


# SPICE text

def statements(path, text):
    """Lines of a SPICE file with continuations joined and comments dropped, with their first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DevicesError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def read_statements(path, seen=()):
    """Statements of a file and of the files that it includes, each with its file and line number."""
    path = Path(path)
    if path.resolve() in seen:
        raise DevicesError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise DevicesError(f"{path}: {error.strerror}") from None
    found = []
    for number, line in statements(path, text):
        included = re.fullmatch(r"\.inc(?:lude)?\s+[\"']?([^\"']+)[\"']?", line, re.IGNORECASE)
        if included:
            target = Path(included[1])
            found += read_statements(target if target.is_absolute() else path.parent / target,
                                     (*seen, path.resolve()))
        else:
            found.append((f"{path}:{number}", line))
    return found


def subcircuits(path):
    """Every subcircuit of a netlist, as its statements."""
    bodies, inside = {}, None
    for where, line in read_statements(path):
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if inside is not None or len(fields) < 2:
                raise DevicesError(f"{where}: unexpected .SUBCKT: {line!r}")
            inside = fields[1].lower()
            bodies[inside] = []
        elif keyword == ".ENDS":
            if inside is None:
                raise DevicesError(f"{where}: .ENDS outside a subcircuit")
            inside = None
        elif inside is not None:
            bodies[inside].append((where, line))
        elif not keyword.startswith("."):
            raise DevicesError(f"{where}: element outside a subcircuit: {line!r}")
    if inside is not None:
        raise DevicesError(f"{path}: subcircuit {inside} has no .ENDS")
    return bodies


# Devices

def mos_devices(path, cell):
    """The thick-oxide MOS devices of a subcircuit, which may hold none."""
    bodies = subcircuits(path)
    if cell.lower() not in bodies:
        raise DevicesError(f"{path}: no subcircuit {cell}")
    found = []
    for where, line in bodies[cell.lower()]:
        fields = line.split()
        letter = fields[0][0].upper()
        positional = [field for field in fields[1:] if "=" not in field]
        if letter == "M":
            if len(positional) != 5:
                raise DevicesError(f"{where}: a MOS line needs four nets and a model: {line!r}")
        elif letter == "X":
            if len(positional) < 2:
                raise DevicesError(f"{where}: an instance needs nets and a subcircuit: {line!r}")
            if positional[-1].lower() in bodies:
                raise DevicesError(f"{where}: {positional[-1]} is a subcircuit of this netlist, which the "
                                   "count does not descend into")
            if positional[-1].lower() not in COUNTED:
                continue
            if len(positional) != 5:
                raise DevicesError(f"{where}: a MOS instance needs four nets and a model: {line!r}")
        elif letter in OTHER_ELEMENTS or letter == ".":
            continue
        else:
            raise DevicesError(f"{where}: unknown element: {line!r}")
        model = positional[-1].lower()
        if model not in COUNTED:
            raise DevicesError(f"{where}: {positional[-1]} is not a thick-oxide device")

        # Refuse a multiplier, because one statement would then stand for several devices
        multipliers = [field for field in fields if field.lower().startswith("m=")]
        if any(field.split("=", 1)[1] not in ("1", "1.0") for field in multipliers):
            raise DevicesError(f"{where}: a multiplier other than 1: {line!r}")
        drain, gate, source, body = (net.lower() for net in positional[:4])
        found.append(Device(fields[0], model, drain, gate, source, body))
    return found


def devices_of(path, cell):
    found = mos_devices(path, cell)
    if not found:
        raise DevicesError(f"{path}: {cell} holds no transistor")
    return found


def count(path, cell):
    return len(devices_of(path, cell))


def places(path, cell):
    return len({device.place() for device in devices_of(path, cell)})


# Bench command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.devices")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that signoff simulates, default $SIGNOFF_NETLIST")
    arguments = parser.parse_args(argv)
    cells = Path(arguments.root) / "cells"
    present = [cell for cell in DRIVERS if (cells / cell).is_dir()]
    if not present:
        print(f"devices: error: none of {', '.join(DRIVERS)} is in {cells}", file=sys.stderr)
        return 1

    # Say so when no simulated netlist is given, because its cross-check then does not run
    if not arguments.netlist:
        print("devices: no netlist given, so the count is not checked against a simulated netlist")

    counts = {}
    try:
        for cell in present:
            path = cells / cell / f"{cell}.cdl"
            counts[cell] = count(path, cell)
            print(f"devices: {cell} from {path}")

            # Check that signoff's netlist holds the same devices, once its fingers are joined
            if arguments.netlist:
                schematic, simulated = places(path, cell), places(arguments.netlist, cell)
                if simulated != schematic:
                    raise DevicesError(f"{cell}: {arguments.netlist} holds {simulated} distinct devices where "
                                       f"the schematic holds {schematic}")
                print(f"devices: {cell} in {arguments.netlist}, the same {simulated} distinct devices")
    except DevicesError as error:
        print(f"devices: error: {error}", file=sys.stderr)
        return 1
    for cell, devices in counts.items():
        print(f"{cell} = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
