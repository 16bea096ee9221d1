# Routed block checks and tables

import argparse
import json
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from pokick.driver_table import grid

# Ties of each well at most 38 um apart along a row (LU.a, LU.b)
MAX_TIE_GAP_UM = 38.0
WELLS = {"nwell": "NWell", "substrate": "substrate"}

# Orientations that a row allows, whether each reads the cell from its right side, and
# the row orientation that each fits
ORIENTATIONS = {"N": (False, "N"), "FN": (True, "N"), "FS": (False, "FS"), "S": (True, "FS")}
VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1"}


class BlockError(Exception):
    pass


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int
    step: int
    cells: list = field(default_factory=list)


@dataclass
class Layout:
    units: int
    die: tuple
    rows: list
    components: list


@dataclass
class TieCell:
    name: str
    width: float
    ties: dict


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    return path.read_text()


def verilog_instances(path):
    """Return the cell of each instance of a flat structural Verilog netlist."""
    text = read_text(path)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise BlockError(f"{path}: no complete module")

    instances = {}
    body = re.sub(r"\bendmodule\b", ";", text)
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        word = statement.split()[0]
        if word in VERILOG_KEYWORDS:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement)
        if not match:
            raise BlockError(f"{path}: can't read the statement '{statement[:60]}'")
        name = match.group(2).lstrip("\\")
        if name in instances:
            raise BlockError(f"{path}: {name} is instantiated twice")
        instances[name] = match.group(1)
    if not instances:
        raise BlockError(f"{path}: no cell instance")
    return instances


def section(text, name, path):
    match = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END {name}\b", text, flags=re.S | re.M)
    if not match:
        raise BlockError(f"{path}: no {name} section")
    return int(match.group(1)), match.group(2)


def read_def(path):
    text = read_text(path)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, flags=re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s*;", text, flags=re.M)
    if not units or not die:
        raise BlockError(f"{path}: no UNITS or DIEAREA")

    # Read the rows
    rows = []
    for match in re.finditer(r"^ROW (\S+) \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0\s*;", text, flags=re.M):
        name, x, y, orient, sites, step = match.groups()
        rows.append(Row(name, int(x), int(y), orient, int(sites), int(step)))
    if not rows:
        raise BlockError(f"{path}: no ROW")

    # Read the placed components
    expected, body = section(text, "COMPONENTS", path)
    components = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", statement)
        if not match:
            raise BlockError(f"{path}: can't read the component '{statement[:60]}'")
        name, cell, x, y, orient = match.groups()
        components.append(Component(name, cell, int(x), int(y), orient))
    if len(components) != expected:
        raise BlockError(f"{path}: COMPONENTS says {expected}, but {len(components)} are listed")
    return Layout(int(units.group(1)), tuple(int(value) for value in die.groups()), rows, components)


def read_ties(path):
    """Return the tie cells of a ties file, each with its width and tie offsets per well."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not TOML ({error})")
    cells = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise BlockError(f"{path}: {name} is not a table")
        unknown = sorted(set(entry) - {"width", *WELLS})
        if unknown:
            raise BlockError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
        width = entry.get("width")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise BlockError(f"{path}: {name} has no positive width")

        # Read each well's offsets, which must lie inside the cell
        ties = {}
        for well in WELLS:
            offsets = entry.get(well, [])
            if not isinstance(offsets, list) or any(isinstance(offset, bool) or not isinstance(offset, (int, float))
                                                    for offset in offsets):
                raise BlockError(f"{path}: {name}.{well} is not a list of numbers")
            outside = [offset for offset in offsets if not 0 <= offset <= width]
            if outside:
                raise BlockError(f"{path}: {name}.{well} has {outside} outside the cell's {width:g} um")
            ties[well] = [float(offset) for offset in offsets]
        if not any(ties.values()):
            raise BlockError(f"{path}: {name} holds no tie")
        cells[name] = TieCell(name, float(width), ties)
    if not cells:
        raise BlockError(f"{path}: no tie cell")
    return cells


def read_macro_widths(paths):
    """Return the width of each MACRO of the LEF views, in um."""
    widths = {}
    for path in paths:
        text = read_text(path)
        opened = re.findall(r"^\s*MACRO (\S+)\s*$", text, flags=re.M)
        macros = re.findall(r"^\s*MACRO (\S+)\s*$(.*?)^\s*END \1\s*$", text, flags=re.S | re.M)
        if not opened:
            raise BlockError(f"{path}: no MACRO")
        if [name for name, _ in macros] != opened:
            raise BlockError(f"{path}: a MACRO has no END")
        for name, body in macros:
            sizes = re.findall(r"^\s*SIZE (\S+) BY \S+\s*;", body, flags=re.M)
            if len(sizes) != 1:
                raise BlockError(f"{path}: {name} has {len(sizes)} SIZE lines, not one")
            try:
                width = float(sizes[0])
            except ValueError:
                raise BlockError(f"{path}: {name} has the width '{sizes[0]}', which is not a number") from None
            if not width > 0:
                raise BlockError(f"{path}: {name} has no positive width")
            if name in widths:
                raise BlockError(f"{path}: {name} is defined a second time")
            widths[name] = width
    return widths


def place_in_rows(layout, path, widths):
    """Sort each component into the row that holds it from its origin to its end."""
    by_y = {}
    for row in layout.rows:
        row.cells = []
        by_y[row.y] = row
    for component in layout.components:
        row = by_y.get(component.y)
        if row is None or not row.x <= component.x < row.x + row.sites * row.step:
            raise BlockError(f"{path}: {component.name} lies in no row")
        if component.cell not in widths:
            raise BlockError(f"{path}: {component.name} is a {component.cell}, which no LEF view holds")
        end = component.x + round(widths[component.cell] * layout.units)
        row_end = row.x + row.sites * row.step
        if end > row_end:
            raise BlockError(f"{path}: {component.name} ends at x = {end / layout.units:.2f}, past the end of "
                             f"{row.name} at {row_end / layout.units:.2f}")
        row.cells.append(component)
    for row in layout.rows:
        row.cells.sort(key=lambda component: component.x)


def compare_instances(source, routed):
    """Return the faults of source instances that are missing or swapped in the routed block."""
    faults = []
    for name, cell in source.items():
        if name not in routed:
            faults.append(f"{name} ({cell}) is not in the routed block")
        elif routed[name] != cell:
            faults.append(f"{name} is {routed[name]} in the routed block, {cell} in the source")
    return faults


def compare_counts(source, routed, physical):
    """Return the lines of the count table and the list of faults."""
    lines = [f"{'cell':<10} {'source':>8} {'routed':>8}"]
    faults = []
    for cell in sorted(set(source) | set(routed)):
        lines.append(f"{cell:<10} {source.get(cell, 0):>8} {routed.get(cell, 0):>8}")
        if cell in source and routed.get(cell, 0) != source[cell]:
            faults.append(f"{cell}: {source[cell]} in the source, {routed.get(cell, 0)} routed")
        elif cell not in source and cell not in physical:
            faults.append(f"{cell}: {routed[cell]} routed, none in the source and not a tap, fill or end cell")
    return lines, faults


def tie_centres(component, cell, units):
    """Return the centre of each tie of a placed cell, by well, in um."""
    mirrored, _ = ORIENTATIONS[component.orient]
    left = component.x / units
    return {well: [left + (cell.width - offset if mirrored else offset) for offset in offsets]
            for well, offsets in cell.ties.items()}


def row_ties(row, tie_cells, units):
    """Return the ties of each well in a row as sorted (centre in um, instance, cell), and the faults of orientation."""
    faults = []
    ties = {well: [] for well in WELLS}
    for component in row.cells:
        if component.orient not in ORIENTATIONS:
            faults.append(f"{row.name}: {component.name} is turned {component.orient}, which no row allows")
            continue
        if ORIENTATIONS[component.orient][1] != row.orient:
            faults.append(f"{row.name}: {component.name} is {component.orient} in a row of {row.orient}")
            continue
        if component.cell in tie_cells:
            for well, found in tie_centres(component, tie_cells[component.cell], units).items():
                ties[well] += [(centre, component.name, component.cell) for centre in found]
    return {well: sorted(found) for well, found in ties.items()}, faults


def row_figures(layout, tie_cells, endcaps):
    """Return the largest tie gap of each well in each row in um, the ties by well and cell, and the faults."""
    faults = []
    gaps = {well: {} for well in WELLS}
    counts = Counter()
    for row in layout.rows:
        if not row.cells:
            faults.append(f"{row.name}: empty")
            continue
        first, last = row.cells[0], row.cells[-1]
        if first.x != row.x or first.cell not in endcaps:
            faults.append(f"{row.name}: starts with {first.cell} at x = {first.x / layout.units:.2f}, not an end cell")
        if last.cell not in endcaps:
            faults.append(f"{row.name}: ends with {last.cell}, not an end cell")

        # Collect the ties of each well, each cell read in its own orientation
        ties, orient_faults = row_ties(row, tie_cells, layout.units)
        faults += orient_faults

        # Hold the ties of each well within the gap
        for well, name in WELLS.items():
            found = ties[well]
            counts.update((well, cell) for _, _, cell in found)
            if not found:
                faults.append(f"{row.name}: no {name} tie")
                continue
            gap = max((b[0] - a[0] for a, b in zip(found, found[1:])), default=0.0)
            gaps[well][row.name] = gap
            if gap > MAX_TIE_GAP_UM:
                faults.append(f"{row.name}: {name} ties {gap:.2f} um apart, more than {MAX_TIE_GAP_UM:g} um")
    return gaps, counts, faults


def instance_gaps(layout, tie_cells, names):
    """Return the row of each named instance and, for each well, the largest gap that ends at one of its ties."""
    found = {}
    for row in layout.rows:
        ties, _ = row_ties(row, tie_cells, layout.units)
        for well, pairs in ties.items():
            for (left, first, _), (right, second, _) in zip(pairs, pairs[1:]):
                for name in {first, second} & names:
                    entry = found.setdefault(name, {"row": row.name, **{each: 0.0 for each in WELLS}})
                    entry[well] = max(entry[well], right - left)
    return found


def tie_summary(counts, well):
    """Return the number of ties of a well and their split by cell."""
    cells = sorted((cell, count) for (each, cell), count in counts.items() if each == well)
    return sum(count for _, count in cells), ", ".join(f"{cell} {count}" for cell, count in cells)


def check(args):
    instances = verilog_instances(args.source)
    layout = read_def(args.routed)
    widths = read_macro_widths(args.lef)
    print(f"block: {len(widths)} macros in {len(args.lef)} LEF views")
    place_in_rows(layout, args.routed, widths)
    source = Counter(instances.values())
    routed = Counter(component.cell for component in layout.components)

    tie_cells = read_ties(args.ties)

    # Compare instance counts and names
    print(f"block: instances by cell in {args.source} and {args.routed}")
    lines, faults = compare_counts(source, routed, set(args.physical) | set(args.endcap))
    for line in lines:
        print(f"  {line}")
    faults += compare_instances(instances, {component.name: component.cell for component in layout.components})

    # Check row ends and the tie gaps of each well
    gaps, counts, row_faults = row_figures(layout, tie_cells, set(args.endcap))
    faults += row_faults
    print(f"block: {len(layout.rows)} rows")
    for well, name in WELLS.items():
        total, split = tie_summary(counts, well)
        if gaps[well]:
            worst = max(gaps[well], key=gaps[well].get)
            print(f"block: {total} {name} ties ({split}), largest gap {gaps[well][worst]:.2f} um in {worst}")

    # Print the gaps beside each logic cell that holds ties of its own
    held = {name for name, cell in instances.items() if cell in tie_cells}
    placed = {component.name: component for component in layout.components}
    gaps_beside = instance_gaps(layout, tie_cells, held)
    for name in sorted(gaps_beside, key=lambda name: (placed[name].y, placed[name].x)):
        entry = gaps_beside[name]
        print(f"block: {name} ({instances[name]}) in {entry['row']}, largest gap "
              + ", ".join(f"{entry[well]:.2f} um of {well_name} ties" for well, well_name in WELLS.items()))

    # Check detailed routing
    metrics = read_metrics(args.route_metrics)
    errors = metric(metrics, "detailedroute__route__drc_errors", args.route_metrics)
    print(f"block: detailed routing ends with {errors} violations")
    if errors != 0:
        faults.append(f"detailed routing ends with {errors} violations")

    for fault in faults:
        print(f"block: FAIL {fault}")
    print("block: PASS" if not faults else f"block: FAIL, {len(faults)} faults")
    return 1 if faults else 0


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON ({error})")


def metric(metrics, key, path):
    if key not in metrics:
        raise BlockError(f"{path}: no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise BlockError(f"{path}: {key} is not a number")
    return value


def read_timing(path):
    figures = {}
    for line in read_text(path).splitlines():
        if line.startswith("figure "):
            parts = line.split()
            if len(parts) != 3:
                raise BlockError(f"{path}: can't read '{line}'")
            figures[parts[1]] = parts[2]
    needed = ("worst_setup_slack_ns", "worst_arrival_ns", "worst_startpoint", "worst_endpoint",
              "worst_hold_slack_ns", "max_slew_slack_ns", "max_capacitance_slack_pf")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return figures


SLACKS = ("worst_setup_slack_ns", "worst_hold_slack_ns", "max_slew_slack_ns", "max_capacitance_slack_pf")


def timing(args):
    figures = read_timing(args.report)
    for name, value in figures.items():
        print(f"block: {args.corner} {name} {value}")

    # Fail on any negative slack
    faults = []
    for name in SLACKS:
        try:
            value = float(figures[name])
        except ValueError:
            raise BlockError(f"{args.report}: {name} is not a number")
        if value < 0:
            faults.append(f"{args.corner} {name} is {figures[name]}")
    for fault in faults:
        print(f"block: FAIL {fault}")
    return 1 if faults else 0


def tables(args):
    instances = verilog_instances(args.source)
    source = Counter(instances.values())
    layout = read_def(args.routed)
    place_in_rows(layout, args.routed, read_macro_widths(args.lef))
    routed = Counter(component.cell for component in layout.components)
    tie_cells = read_ties(args.ties)
    gaps, counts, _ = row_figures(layout, tie_cells, set(args.endcap))
    for well, name in WELLS.items():
        if not gaps[well]:
            raise BlockError(f"{args.routed}: no row holds a {name} tie")
    route = read_metrics(args.route_metrics)
    final = read_metrics(args.final_metrics)
    timing = {}
    for item in args.timing:
        corner, _, path = item.partition("=")
        timing[corner] = read_timing(path)

    units = layout.units
    x0, y0, x1, y1 = layout.die
    row = layout.rows[0]
    summary = [
        ("Die", f"{(x1 - x0) / units:.2f} um x {(y1 - y0) / units:.2f} um"),
        ("Rows", f"{len(layout.rows)} HvSite rows of {row.sites} sites, {row.sites * row.step / units:.2f} um long"),
        ("Core area", f"{metric(final, 'finish__design__core__area', args.final_metrics):.0f} um2"),
        ("Utilisation", f"{100 * metric(final, 'finish__design__instance__utilization', args.final_metrics):.1f}% "
                        "of the core"),
        ("Wire length", f"{metric(route, 'detailedroute__route__wirelength', args.route_metrics):.0f} um"),
        ("Detailed routing violations", f"{metric(route, 'detailedroute__route__drc_errors', args.route_metrics)}"),
    ]
    for well, name in WELLS.items():
        total, split = tie_summary(counts, well)
        summary.append((f"{name[0].upper()}{name[1:]} ties", f"{total}, {split}"))
        summary.append((f"Largest {name} tie gap in a row", f"{max(gaps[well].values()):.2f} um"))
    counts = [(cell, str(source.get(cell, 0)), str(routed.get(cell, 0))) for cell in sorted(set(source) | set(routed))]
    paths = [(corner, f"{figures['worst_arrival_ns']} ns", f"{figures['worst_setup_slack_ns']} ns",
              f"{figures['worst_hold_slack_ns']} ns", f"{figures['max_slew_slack_ns']} ns",
              f"{figures['max_capacitance_slack_pf']} pF",
              f"{figures['worst_startpoint']} to {figures['worst_endpoint']}")
             for corner, figures in timing.items()]
    held = instance_gaps(layout, tie_cells, {name for name, cell in instances.items() if cell in tie_cells})
    placed = {component.name: component for component in layout.components}
    drivers = [(name, instances[name], entry["row"], f"{placed[name].x / units:.2f} um", placed[name].orient,
                *(f"{entry[well]:.2f} um" for well in WELLS))
               for name, entry in sorted(held.items(), key=lambda item: (placed[item[0]].y, placed[item[0]].x))]

    lines = [f".. Generated by {args.generator}; do not edit.", "",
             f"Made by ``{args.run}``, from the routed DEF, the flow's metrics and ``block/common/timing.tcl``.", ""]
    lines += grid(("Item", "Value"), summary)
    lines += ["", "Instances by cell, in the source netlist and in the routed block.", ""]
    lines += grid(("Cell", "Source", "Routed"), counts)
    if drivers:
        lines += ["", "Logic cells with ties of their own, from the bottom row up, with the largest gap of each well "
                  "that ends at one of their ties.", ""]
        lines += grid(("Instance", "Cell", "Row", "Left side", "Orientation", "NWell gap", "Substrate gap"), drivers)
    lines += ["", "Worst paths from OpenSTA with the project's Liberty, on the flow's parasitics.", ""]
    lines += grid(("Corner", "Arrival", "Setup slack", "Hold slack", "Slew slack", "Load slack", "Path"), paths)
    lines.append("")
    args.out.write_text("\n".join(lines))
    print(f"block: wrote {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the routed block and write its tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("check", "tables"):
        command = commands.add_parser(name)
        command.add_argument("--source", type=Path, required=True, help="the block's structural netlist")
        command.add_argument("--routed", type=Path, required=True, help="the routed DEF")
        command.add_argument("--route-metrics", type=Path, required=True, help="the flow's 5_2_route.json")
        command.add_argument("--ties", type=Path, required=True, help="the tie offsets of each cell that holds ties")
        command.add_argument("--lef", type=Path, nargs="+", required=True,
                             help="the cells' LEF views, which give each macro's width")
        command.add_argument("--endcap", nargs="+", default=["fill_2"])
        command.add_argument("--physical", nargs="*", default=["tap", "fill_1", "fill_2", "fill_4", "fill_8"])
    table = commands.choices["tables"]
    table.add_argument("--final-metrics", type=Path, required=True, help="the flow's 6_report.json")
    table.add_argument("--timing", nargs="+", required=True, help="CORNER=FILE from timing.tcl")
    table.add_argument("--run", required=True)
    table.add_argument("--generator", default="make block-tables")
    table.add_argument("--out", type=Path, required=True)
    report = commands.add_parser("timing")
    report.add_argument("report", type=Path, help="the output of timing.tcl")
    report.add_argument("--corner", required=True)
    args = parser.parse_args(argv)

    try:
        return {"check": check, "tables": tables, "timing": timing}[args.command](args)
    except BlockError as error:
        print(f"block: FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
