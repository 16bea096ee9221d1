# Own netlist of a bootstrapped driver, with its pocket junctions

import argparse
import json
import subprocess
import sys
from pathlib import Path

from pokick import measure, pockets, spice
from pokick.characterise import CharacteriseError, control_lines, read_corners, run_ngspice
from pokick.measure import MeasureError

CORNER = "tt"
LOAD = "rcload"

# Each junction's capacitor: the boosted net, the rail on its other side, and the kit's element
JUNCTIONS = {
    "p": {"name": "CJP", "rail": "VDD", "element": "dpwdnw", "pocket": "isolbox"},
    "n": {"name": "CJN", "rail": "VSS", "element": "ddnwpsub", "pocket": "ddnwpsub"},
}

# Input edges of the swing run, in ns, and the settled moments of its second cycle, just
# before A rises and just before it falls, where each node is precharged or boosted
EDGES_NS = (20, 70, 120, 170)
SETTLED_NS = (119, 169)
END_NS = 220
RAMP_NS = 100


class OwnNetlistError(Exception):
    pass


# Magic's netlist through signoff

def extract(config, cell, folder):
    """Magic's netlists of the cell and its load, with the configuration's own netlist blanked."""
    folder = Path(folder)
    command = ["signoff", "extract", str(config), cell, LOAD, "-D", "own=",
               "--to", str(folder / "magic"), "--out", str(folder / "extract")]
    print(f"own_netlist: {' '.join(command)}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise OwnNetlistError(f"cannot start signoff: {error.strerror}") from None
    if result.returncode != 0:
        raise OwnNetlistError(f"signoff extract failed: {(result.stdout + result.stderr).strip()}")
    netlists = {name: folder / "magic" / f"{name}.spice" for name in (cell, LOAD)}
    for name, path in netlists.items():
        if not path.is_file():
            raise OwnNetlistError(f"signoff extract wrote no {path}")
    return netlists


# Swing of each boosted node at the corner, with the kit's junction elements

def element_line(name, side, node, sizes, rail):
    junction = JUNCTIONS[side]
    if side == "p":
        return f"{name} {node} {rail} 0 {junction['pocket']} {sizes.element()}"
    return f"{name} {node} 0 {junction['pocket']} {sizes.element()}"


def swing_deck(header, netlists, cell, sizes, supply):
    levels = [0.0, supply]
    points = ["0 0"]
    for index, edge in enumerate(EDGES_NS):
        before, after = levels[index % 2], levels[(index + 1) % 2]
        points += [f"{edge}n {before:g}", f"{edge + 0.1:g}n {after:g}"]
    lines = ["* swing of the boosted nodes"] + header
    lines += [f".include {path.resolve()}" for path in netlists.values()]
    lines += [
        f"vdd vdd 0 {supply:g}",
        f"va a 0 pwl({' '.join(points)})",
        f"xdriver a y vdd 0 {cell}",
        f"xload y 0 {LOAD}",
        element_line("xppocket", "p", "xdriver.p", sizes["p"], "vdd"),
        element_line("xnpocket", "n", "xdriver.n", sizes["n"], "vdd"),
        f".nodeset v(xdriver.p)=0 v(xdriver.pp)={supply:g} v(xdriver.n)={supply:g} v(xdriver.nn)={supply:g}",
        f".tran 0.1n {END_NS}n",
    ]
    return "\n".join(lines + control_lines(["v(xdriver.p)", "v(xdriver.n)"])) + "\n"


def swings(waves):
    """Settled levels of P and N, precharged and boosted, as (lower, higher)."""
    found = {}
    for side in JUNCTIONS:
        levels = [measure.value_at(waves["time"], waves[f"v(xdriver.{side})"], moment * 1e-9)
                  for moment in SETTLED_NS]
        found[side] = sorted(levels)
    return found


# Charge of each junction over its node's swing

def charge_deck(header, sizes, swing, supply):
    """Each junction element alone, its boosted terminal swept over the node's swing."""
    lines = ["* pocket junctions alone"] + header
    lines.append(f"vring ring 0 {supply:g}")
    for side, (low, high) in swing.items():
        start, end = (high, low) if side == "p" else (low, high)
        node = f"j{side}"
        lines.append(f"v{node} {node} 0 pwl(0 {start:.6g} 1n {start:.6g} {RAMP_NS + 1}n {end:.6g})")
        element = JUNCTIONS[side]["element"]
        if side == "p":
            lines.append(f"x{node} {node} ring {element} {sizes[side].element()}")
        else:
            lines.append(f"x{node} {node} 0 {element} {sizes[side].element()}")
    lines.append(f".tran 0.1n {RAMP_NS + 1}n")
    return "\n".join(lines + control_lines([f"i(vj{side})" for side in swing])) + "\n"


def capacitances(waves, swing):
    """Charge into each junction over its sweep, divided by the swing, in F."""
    found = {}
    for side, (low, high) in swing.items():
        if high - low < 1e-3:
            raise OwnNetlistError(f"{side.upper()} swings {(high - low) * 1e3:.3g} mV, under 1 mV")
        delivered = -measure.integral(waves["time"], waves[f"i(vj{side})"], 1e-9, (RAMP_NS + 1) * 1e-9)
        value = abs(delivered / (high - low))
        if value <= 0:
            raise OwnNetlistError(f"the {side.upper()} pocket's junction takes no charge over its swing")
        found[side] = value
    return found


# Netlist

def own_text(magic, cell, values, report):
    text = Path(magic).read_text()
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(ends) != 1 or not any(line.lower().split()[:2] == [".subckt", cell.lower()] for line in lines):
        raise OwnNetlistError(f"{magic}: not one subcircuit {cell}")
    nets = {word.lower() for line in lines if line[:1].upper() in "XC" for word in line.split()[1:]}
    added = []
    for side, junction in JUNCTIONS.items():
        if side not in nets:
            raise OwnNetlistError(f"{magic}: no net {side} for {junction['name']}")
        low, high = report["swing_v"][side]
        added += [f"* {junction['name']}, the kit's {junction['element']} at {report['pockets'][side]} over "
                  f"{side.upper()} from {low:.4f} V to {high:.4f} V at {CORNER}",
                  f"{junction['name']} {side} {junction['rail']} {values[side]:.6g}"]
    title = [f"* {cell} with its pocket junctions, written by python3 -m pokick.own_netlist"]
    return "\n".join(title + lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def build(config, cell, gds, work, out):
    work, out = Path(work), Path(out)
    try:
        sizes = pockets.drawn(gds, cell)
    except pockets.PocketError as error:
        raise OwnNetlistError(str(error)) from None
    print(f"own_netlist: drawn isolbox {sizes['p'].element()}, N pocket {sizes['n'].element()}")
    try:
        corners = read_corners(config)
    except CharacteriseError as error:
        raise OwnNetlistError(str(error)) from None
    if CORNER not in corners:
        raise OwnNetlistError(f"{config}: no corner {CORNER}")
    corner = corners[CORNER]
    try:
        header = spice.kit_header(CORNER, corner)
    except spice.SpiceError as error:
        raise OwnNetlistError(str(error)) from None
    netlists = extract(config, cell, work)

    # Find each boosted node's swing with the kit's elements
    print(f"own_netlist: running the swing deck at {CORNER}")
    try:
        waves = run_ngspice(work / "swing", swing_deck(header, netlists, cell, sizes, corner["vdd"]))
        swing = swings(waves)
        print("own_netlist: " + ", ".join(f"{side.upper()} from {low:.4f} V to {high:.4f} V"
                                          for side, (low, high) in swing.items()))

        # Sweep each junction alone over that swing
        waves = run_ngspice(work / "charge", charge_deck(header, sizes, swing, corner["vdd"]))
        values = capacitances(waves, swing)
    except (CharacteriseError, MeasureError) as error:
        raise OwnNetlistError(str(error)) from None
    report = {
        "cell": cell, "corner": CORNER, "vdd": corner["vdd"], "temp": corner["temp"],
        "pockets": {side: sizes[side].element() for side in JUNCTIONS},
        "swing_v": swing,
        "capacitance_ff": {side: value * 1e15 for side, value in values.items()},
    }
    for side, junction in JUNCTIONS.items():
        print(f"own_netlist: {junction['name']} = {values[side] * 1e15:.2f} fF")

    # Write the netlist and its figures last, so that a failed step leaves neither
    text = own_text(netlists[cell], cell, values, report)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".json").write_text(json.dumps(report, indent=2) + "\n")
    out.write_text(text)
    print(f"own_netlist: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="a driver's own netlist with its pocket junctions as capacitors")
    parser.add_argument("config")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.config, arguments.cell, arguments.gds, arguments.work, arguments.out)
    except OwnNetlistError as error:
        print(f"own_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
