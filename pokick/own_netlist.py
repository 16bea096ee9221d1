# Own netlist of a bootstrapped driver, with its pocket junctions

import argparse
import json
import subprocess
import sys
from pathlib import Path

from pokick import config as configuration
from pokick import drivers, measure, pockets, spice
from pokick.characterise import CharacteriseError, read_corners
from pokick.measure import MeasureError
from pokick.spice import SpiceError, control_lines, run_ngspice

CORNER = "tt"
LOAD = "rcload"
BASELINE = "buf_4"
BENCH = Path(__file__).resolve().parent.parent / "benches/drivers.sp"

# Agreement of the driver bench on the own netlist with the same bench on Magic's
# netlist and the kit's junction elements
DELAY_AGREEMENT = 0.03
K_AGREEMENT = 0.02

# The droop row, judged on the own netlist by signoff and with the kit's elements here
DROOP_ROW = "bsdrv_4_droop"
DROOP_FIGURE = "bsdrv_4_droop_mv_per_us"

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
    except SpiceError as error:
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
    except (SpiceError, MeasureError) as error:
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


# Second simulation: the driver bench on both netlists

def bench_deck(header, cells, instances, sizes):
    """The driver bench behind a header, with the kit's junction elements on each instance when sizes are given."""
    elements = []
    for instance in instances if sizes else ():
        label = instance.removeprefix("x")
        elements += [element_line(f"xppocket_{label}", "p", f"{instance}.p", sizes["p"], f"vdd_{label}"),
                     element_line(f"xnpocket_{label}", "n", f"{instance}.n", sizes["n"], f"vdd_{label}")]
    try:
        return spice.bench_deck(["* driver bench"] + header, [Path(path).resolve() for path in cells], BENCH, elements,
                                cells=[instances[0].removeprefix("x"), BASELINE])
    except SpiceError as error:
        raise OwnNetlistError(str(error)) from None


def bench_figures(folder, deck, cell, supply):
    try:
        run_ngspice(folder, deck, output=f"drivers_{cell}.txt")
        run = drivers.read_run(Path(folder) / f"drivers_{cell}.txt", supply)
        figures = drivers.delays(run)
        figures.update(drivers.boost_ratios(run))
        figures["droop_mv_per_us"] = drivers.droop(run)["droop_mv_per_us"]
    except (SpiceError, MeasureError) as error:
        raise OwnNetlistError(f"{folder}: {error}") from None
    return figures


def agreement(with_elements, own):
    """Each figure's departure of the own netlist from the elements' run, and whether it lies within its bound."""
    found = {}
    for name in ("rise_ns", "fall_ns"):
        departure = own[name] / with_elements[name] - 1
        found[name] = (departure, abs(departure) <= DELAY_AGREEMENT)
    for name in ("p_k", "n_k"):
        departure = own[name] - with_elements[name]
        found[name] = (departure, abs(departure) <= K_AGREEMENT)
    return found


def compare(config, cell, gds, work, own, corner_names, extracted="build/extracted"):
    """The driver bench on Magic's netlist with the kit's elements, and on the own netlist without them."""
    work = Path(work)
    try:
        sizes = pockets.drawn(gds, cell)
        corners = read_corners(config)
    except (pockets.PocketError, CharacteriseError) as error:
        raise OwnNetlistError(str(error)) from None
    magic = {name: work / "magic" / f"{name}.spice" for name in (cell, LOAD)}
    baseline = Path(extracted) / f"{BASELINE}.spice"
    for path in [*magic.values(), Path(own), baseline]:
        if not path.is_file():
            raise OwnNetlistError(f"{path}: no such file")
    instances = [f"x{cell}", f"x{cell}{drivers.HIGH}"]
    results = {}
    for name in corner_names:
        if name not in corners:
            raise OwnNetlistError(f"{config}: no corner {name}")
        try:
            header = spice.kit_header(name, corners[name])
        except SpiceError as error:
            raise OwnNetlistError(str(error)) from None
        supply = corners[name]["vdd"]
        print(f"own_netlist: {name}: the driver bench on Magic's netlist with the kit's junction elements")
        with_elements = bench_figures(work / "compare" / name / "elements",
                                      bench_deck(header, [magic[cell], magic[LOAD], baseline], instances, sizes),
                                      cell, supply)
        print(f"own_netlist: {name}: the driver bench on the own netlist")
        own_figures = bench_figures(work / "compare" / name / "own",
                                    bench_deck(header, [own, magic[LOAD], baseline], instances, None), cell, supply)
        results[name] = (with_elements, own_figures, agreement(with_elements, own_figures))
    return results


def droop_limit(config):
    """The droop row's bound, which the kit's elements must meet too, since CJP and CJN carry no leakage."""
    try:
        row = configuration.spec_row(config, DROOP_ROW, f"drivers.{DROOP_FIGURE}")
    except configuration.ConfigError as error:
        raise OwnNetlistError(str(error)) from None
    if not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool):
        raise OwnNetlistError(f"{config}: [[spec]] {DROOP_ROW} has no numeric max")
    return row["max"]


def compare_lines(results):
    lines = ["corner figure            elements  own       departure"]
    for name, (with_elements, own, found) in results.items():
        for figure, (departure, within) in found.items():
            shown = f"{departure:+.2%}" if figure.endswith("_ns") else f"{departure:+.4f}"
            lines.append(f"{name:6} {figure:17} {with_elements[figure]:<9.4g} {own[figure]:<9.4g} {shown}"
                         + ("" if within else "  outside"))
        lines.append(f"{name:6} {'droop_mv_per_us':17} {with_elements['droop_mv_per_us']:<9.4g} "
                     f"{own['droop_mv_per_us']:<9.4g} not compared")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="a driver's own netlist with its pocket junctions as capacitors")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("build", "compare"):
        command = commands.add_parser(name)
        command.add_argument("config")
        command.add_argument("cell")
        command.add_argument("--gds", required=True)
        command.add_argument("--work", required=True)
        command.add_argument("--out" if name == "build" else "--own", required=True)
        if name == "compare":
            command.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.config, arguments.cell, arguments.gds, arguments.work, arguments.out)
            return 0
        results = compare(arguments.config, arguments.cell, arguments.gds, arguments.work, arguments.own,
                          arguments.corners)
    except OwnNetlistError as error:
        print(f"own_netlist: error: {error}", file=sys.stderr)
        return 1
    for line in compare_lines(results):
        print(line)
    failed = [f"{name} {figure}" for name, (*_, found) in results.items()
              for figure, (_, within) in found.items() if not within]
    try:
        limit = droop_limit(arguments.config)
    except OwnNetlistError as error:
        print(f"own_netlist: error: {error}", file=sys.stderr)
        return 1
    failed += [f"{name} droop with the kit's elements" for name, (with_elements, *_) in results.items()
               if with_elements["droop_mv_per_us"] > limit]
    if failed:
        print(f"own_netlist: FAIL outside {DELAY_AGREEMENT:.0%} on delay or {K_AGREEMENT} on k: {', '.join(failed)}")
        return 1
    print(f"own_netlist: PASS within {DELAY_AGREEMENT:.0%} on delay and {K_AGREEMENT} on k, and the droop "
          f"with the kit's elements within {DROOP_ROW}'s {limit:g} mV/us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
