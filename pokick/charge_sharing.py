# Charge sharing of the boosted nodes

import re
import tomllib
from pathlib import Path

from pokick import measure
from pokick.characterise import CharacteriseError, check_nodeset, read_cells
from pokick.measure import MeasureError
from pokick.spice import COPY_SUFFIX as HIGH
from pokick.spice import SpiceError, control_lines, element_nets, nodeset_line, read_subckt, rename_nets, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells/boot15.toml"

# Each side's boosted node, its precharged partner, the input level that holds
# the boost in the second simulation, and the sign of the boost
SIDES = {
    "p": {"node": "p", "partner": "pp", "hold": "vdd", "sign": -1},
    "n": {"node": "n", "partner": "nn", "hold": "0", "sign": 1},
}

# Nets that start at the partner's rail and join the boosted node with it, such as
# bsee_4's P1 and N1 (design review D3), count in C_pre where a cell has them
JOINED = {"p": "p1", "n": "n1"}

SETTLE = 200e-9
BEFORE = 1e-9
RAMP_NS = 100


def partners(side, body):
    """The side's precharged partner, and the joined net where the cell has one."""
    nets = {net for line in body for net in element_nets(line) or ()}
    found = [SIDES[side]["partner"]]
    if JOINED[side] in nets:
        found.append(JOINED[side])
    return found


# Netlist

def split_boost(body, side):
    """The cell's elements without the boost capacitance of one side, and that capacitance.

    Every element that touches only INB and the side's boosted nets is boost
    capacitance: the MOS capacitor and the wiring between its plates.
    """
    boosted = {SIDES[side]["node"], *partners(side, body)}
    rest, boost = [], []
    for line in body:
        nets = element_nets(line)
        if nets and "inb" in nets and set(nets) <= boosted | {"inb"} and set(nets) & boosted:
            boost.append(line)
        else:
            rest.append(line)
    if not any(line.split()[0][0].upper() in "XM" for line in boost):
        raise MeasureError(f"no boost capacitor between INB and {SIDES[side]['node'].upper()}")
    return rest, boost


# Precharge levels of the drivers' inner nets, from the characteriser's cell table

# A driver that is not characterised yet keeps its tables under [nodeset.CELL]
def precharge_levels(cell, path=CELLS):
    """The cell's nodeset tables, as shares of VDD for each level of A."""
    try:
        _, cells = read_cells(path)
        with open(path, "rb") as handle:
            spare = tomllib.load(handle).get("nodeset", {})
    except CharacteriseError as error:
        raise MeasureError(str(error)) from None
    if "nodeset" in cells.get(cell, {}):
        if cell in spare:
            raise MeasureError(f"{path}: {cell} has a nodeset table under [cell.{cell}] and under [nodeset]")
        return cells[cell]["nodeset"]
    if cell not in spare:
        raise MeasureError(f"{path}: {cell} has no nodeset table, so its second simulation can't start "
                           f"at the true operating point")
    try:
        check_nodeset(path, cell, spare[cell])
    except CharacteriseError as error:
        raise MeasureError(str(error)) from None
    return spare[cell]


# Header and bench elements from the deck that signoff ran

def deck_parts(run_deck, instance):
    """Model lines before the cells, and the deck's own elements on the driver's inner nets."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{run_deck}: {error.strerror}") from None
    header = []
    for line in lines[1:]:
        if re.match(r"\.include\s+\S*cells\.spice", line, re.I):
            break
        header.append(line)
    else:
        raise MeasureError(f"{run_deck}: no '.include cells.spice' line after the header")
    if not any(line.lower().startswith(".lib") for line in header):
        raise MeasureError(f"{run_deck}: no model library in the header")
    prefix = f"{instance}.".lower()
    extras, control = [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and line[:1].isalpha() and prefix in line.lower():
            extras.append(line)
    return header, extras


# Decks

def ramp(points):
    """PWL text through (time in ns, value) points."""
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def replica_deck(header, boost, side, low, high):
    """The boost capacitance alone, its gate swept from low to high above its other plate."""
    node = SIDES[side]["node"]
    names = {"inb": "gate", node: "plate", SIDES[side]["partner"]: "plate"}
    lines = ["* boost capacitance alone"] + header
    lines += [rename_nets(line, names) for line in boost]
    lines += [
        f"vgate gate 0 {ramp([(0, low), (RAMP_NS, high)])}",
        "vplate plate 0 0",
        f".tran 0.1n {RAMP_NS}n",
    ]
    return "\n".join(lines + control_lines(["i(vgate)", "v(gate)"])) + "\n"


def node_deck(header, cell, ports, rest, extras, instance, side, vdd, phases, levels, joined=()):
    """The cell without its boost capacitance, the boosted nets forced along the phases.

    Each phase gives the nets' start and end voltage and Y's. The node, its partner
    and any joined net move together, so the devices between them carry no current.
    """
    config = SIDES[side]
    node, partner = config["node"], config["partner"]
    forced = [node, partner, *joined]
    hold = vdd if config["hold"] == "vdd" else 0
    lines = ["* boosted pair forced"] + header
    lines += [f".subckt {cell}_shared {' '.join(ports)}"] + rest + [".ends"]
    nets = {port.lower(): port.lower() for port in ports}
    nets.update({"a": "a", "y": "y", "vdd": "vdd", "vss": "0"})
    lines.append(f"{instance} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}_shared")
    lines += extras

    # Start the other side's nets at their precharge levels for the held A
    free = {net: share for net, share in levels["high" if hold else "low"].items() if net not in forced}
    lines += nodeset_line(instance.removeprefix("x"), free, vdd)

    # Build the forcing waveforms
    pair, output, time = [(0, phases[0][0])], [(0, phases[0][2])], 0
    for start, end, y_start, y_end in phases:
        pair += [(time + 1, start), (time + 1 + RAMP_NS, end)]
        output += [(time + 1, y_start), (time + 1 + RAMP_NS, y_end)]
        time += 1 + RAMP_NS
    lines += [
        f"vdd vdd 0 {vdd}",
        f"va a 0 {hold}",
        f"vnode {instance}.{node} 0 {ramp(pair)}",
        f"vpartner {instance}.{partner} 0 {ramp(pair)}",
    ]
    lines += [f"vjoined_{net} {instance}.{net} 0 {ramp(pair)}" for net in joined]
    lines += [
        f"vy y 0 {ramp(output)}",
        f".tran 0.1n {time + 1}n",
    ]
    sources = ["i(vnode)", "i(vpartner)"] + [f"i(vjoined_{net})" for net in joined]
    return "\n".join(lines + control_lines(sources)) + "\n"


# Charges

def delivered(waves, source, phase):
    """Charge that a forcing source delivers into the cell during one phase."""
    start = (phase * (1 + RAMP_NS) + 1) * 1e-9
    end = start + RAMP_NS * 1e-9
    return -measure.integral(waves["time"], waves[f"i({source})"], start, end)


def charge_curve(waves):
    """Charge on the gate plate against the gate voltage, both from the replica sweep."""
    time, current, voltage = waves["time"], waves["i(vgate)"], waves["v(gate)"]
    charge, total = [0.0], 0.0
    for index in range(1, len(time)):
        total -= 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
        charge.append(total)
    return voltage, charge


def capacitance(curve, first, second):
    """Charge over swing of the boost capacitance between two plate voltages."""
    voltage, charge = curve
    if abs(second - first) < 1e-3:
        raise MeasureError("the boost capacitance swing is under 1 mV")
    ends = [measure.value_at(voltage, charge, level) for level in (first, second)]
    return (ends[1] - ends[0]) / (second - first)


# Figures

def steps(side, waves, vdd, edge, label):
    """Times of INB's 95% and 5% points on the boosting edge, and INB's and the node's steps between them."""
    config = SIDES[side]
    time = waves["time"]
    inb, node = (waves[f"v(x{label}.{name})"] for name in ("inb", config["node"]))
    inb_direction = "fall" if side == "p" else "rise"
    early, late = (0.95, 0.05) if side == "p" else (0.05, 0.95)
    first = measure.crossing(time, inb, early * vdd, inb_direction, edge)
    second = measure.crossing(time, inb, late * vdd, inb_direction, edge)
    inb_step = measure.value_at(time, inb, second) - measure.value_at(time, inb, first)
    node_step = measure.value_at(time, node, second) - measure.value_at(time, node, first)
    return first, second, inb_step, node_step


def boost_ratio(side, waves, vdd, edge, label):
    """k, the share of INB's swing that reaches the side's boosted node."""
    first, second, inb_step, node_step = steps(side, waves, vdd, edge, label)
    return node_step / inb_step


def side_figures(cell, side, waves, vdd, edge, header, ports, body, extras, levels, folder, label=None):
    config = SIDES[side]
    label = label or cell
    instance = f"x{label}"
    time = waves["time"]
    series = {name: waves[f"v({instance}.{name})"] for name in ("inb", config["node"], config["partner"])}
    output = waves[f"v(y_{label})"]
    inb, node, partner = series["inb"], series[config["node"]], series[config["partner"]]

    def at(values, moment):
        return measure.value_at(time, values, moment)

    # Measure the step across INB's swing and the settled level
    first, second, inb_step, node_step = steps(side, waves, vdd, edge, label)
    before, after = edge - BEFORE, edge + SETTLE
    swing = at(inb, after) - at(inb, before)
    rail = 0 if side == "p" else vdd
    level = config["sign"] * (at(node, after) - rail)

    # Sweep the boost capacitance alone
    rest, boost = split_boost(body, side)
    across = [at(inb, moment) - at(node, moment) for moment in (first, second, before, after)]
    curve_waves = simulate(Path(folder) / f"{label}_{side}_replica",
                              replica_deck(header, boost, side, min(across) - 0.1, max(across) + 0.1))
    curve = charge_curve(curve_waves)
    boost_step = capacitance(curve, across[0], across[1])
    boost_level = capacitance(curve, across[2], across[3])

    # Force the pair without it, for the step and for the level
    phases = [
        (at(node, first), at(node, second), at(output, first), at(output, second)),
        (at(partner, before), at(node, before), at(output, before), at(output, before)),
        (at(node, before), at(node, after), at(output, before), at(output, after)),
    ]
    joined = partners(side, body)[1:]
    forced = simulate(Path(folder) / f"{label}_{side}_forced",
                      node_deck(header, cell, ports, rest, extras, instance, side, vdd, phases, levels, joined))
    precharged = ["vpartner"] + [f"vjoined_{net}" for net in joined]
    parasitic_step = sum(delivered(forced, source, 0) for source in ["vnode"] + precharged) / (phases[0][1] - phases[0][0])
    precharge = sum(delivered(forced, source, phase) for source in precharged for phase in (1, 2)) / (
        phases[2][1] - phases[1][0])
    parasitic_node = delivered(forced, "vnode", 2) / (phases[2][1] - phases[2][0])
    parasitic = parasitic_node + precharge

    for name, value in (("C_b", boost_level), ("C_par", parasitic), ("step C_par", parasitic_step)):
        if value <= 0:
            raise MeasureError(f"{cell} {side.upper()} side: {name} is not positive ({value:.3g} F)")

    # Compare with the charge-sharing predictions
    share = boost_step / (boost_step + parasitic_step)
    predicted_step = inb_step * share
    predicted_level = abs(swing) * (boost_level - precharge) / (boost_level + parasitic)
    if abs(predicted_step) < 1e-3 or predicted_level <= 1e-3:
        raise MeasureError(f"{cell} {side.upper()} side: the predicted boost is under 1 mV")
    prefix = f"{label}_{side}"
    return {
        f"{prefix}_cb_ff": boost_level * 1e15,
        f"{prefix}_cpar_ff": parasitic * 1e15,
        f"{prefix}_cpre_ff": precharge * 1e15,
        f"{prefix}_step_ratio": node_step / predicted_step,
        f"{prefix}_level_ratio": level / predicted_level,
    }


def simulate(folder, deck):
    try:
        return run_ngspice(folder, deck)
    except SpiceError as error:
        raise MeasureError(str(error)) from None


def figures(cell, waves, vdd, rise_edge, fall_edge, netlist, run_deck, folder, label=None, levels_of=None):
    """Charge-sharing figures of both sides of one boosted driver, instance x{label} of cell.

    The precharge levels are those of levels_of, or of the cell itself.
    """
    label = label or cell
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    try:
        ports, body = read_subckt(text, cell)
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    header, extras = deck_parts(run_deck, f"x{label}")
    extras = [rename_nets(line, {f"vdd_{label}": "vdd"}) for line in extras]
    levels = precharge_levels(levels_of or cell)
    result = {}
    for side, edge in (("p", rise_edge), ("n", fall_edge)):
        result.update(side_figures(cell, side, waves, vdd, edge, header, ports, body, extras, levels, folder, label))
    return result


# Fig. 1(a) without its clamps (design review D3)

# Cells whose clamps conduct during INB's swing, so that their formulas are held without them
UNCLAMPED = ("bsconv_4",)
CLAMPS = {"p": {"p", "vss"}, "n": {"n", "vdd"}}
UNCLAMPED_EDGE_NS = 20
UNCLAMPED_END_NS = 300


def remove_clamps(body):
    """The cell's elements without MN4 and MP4, each found by its channel and its gate on INB."""
    kept, removed = [], {}
    for line in body:
        nets = element_nets(line)
        side = None
        if nets and len(nets) == 4 and nets[1] == "inb":
            side = next((name for name, channel in CLAMPS.items() if {nets[0], nets[2]} == channel), None)
        if side is None:
            kept.append(line)
            continue
        if side in removed:
            raise MeasureError(f"two clamps on the {side.upper()} side: {removed[side]!r} and {line!r}")
        removed[side] = line
    missing = [side.upper() for side in CLAMPS if side not in removed]
    if missing:
        raise MeasureError(f"no clamp gated by INB on the {' or '.join(missing)} side")
    return kept


def unclamped_deck(header, netlists, cell, ports, extras, vdd, levels):
    """The cell without its clamps, one copy rising and one falling from the DC state, each held there by .ic."""
    label = f"{cell}_unclamped"
    edge = UNCLAMPED_EDGE_NS
    lines = ["* driver without its clamps"] + header + [f".include {Path(path).resolve()}" for path in netlists]
    lines += [
        f"va a 0 {ramp([(0, 0), (edge - 0.05, 0), (edge + 0.05, vdd)])}",
        f"va_high a_high 0 {ramp([(0, vdd), (edge - 0.05, vdd), (edge + 0.05, 0)])}",
    ]
    vectors = ["v(a)", "v(a_high)"]
    for suffix, source, level in (("", "a", "low"), (HIGH, "a_high", "high")):
        copy = f"{label}{suffix}"
        instance = f"x{copy}"
        nets = {"a": source, "y": f"y_{copy}", "vdd": f"vdd_{copy}", "vss": "0"}
        lines += [
            f"vdd_{copy} vdd_{copy} 0 {vdd}",
            f"{instance} " + " ".join(nets[port.lower()] for port in ports) + f" {label}",
            f"xload_{copy} y_{copy} 0 rcload",
        ]

        # Move the run's junction elements onto this copy
        names = {f"vdd_{cell}": f"vdd_{copy}"}
        for line in extras:
            names.update({net: f"{instance}.{net.split('.', 1)[1]}" for net in element_nets(line) or ()
                          if net.startswith(f"x{cell}.")})
        for line in extras:
            name, rest = rename_nets(line, names).split(None, 1)
            lines.append(f"{name.replace(cell, copy, 1)} {rest}")

        # Hold the floating pockets at their precharge levels while the operating point is found
        lines.append(".ic " + " ".join(f"v({instance}.{net})={share * vdd:.6g}" for net, share in
                                       sorted(levels[level].items())))
        vectors += [f"v(y_{copy})"] + [f"v({instance}.{net})" for net in ("inb", "p", "pp", "n", "nn")]
    lines.append(f".tran 0.1n {UNCLAMPED_END_NS}n")
    return "\n".join(lines + control_lines(vectors)) + "\n"


def unclamped(cell, vdd, netlist, run_deck, folder):
    """Charge-sharing figures of the cell without MN4 and MP4, on a second simulation of its own."""
    label = f"{cell}_unclamped"
    try:
        text = Path(netlist).read_text()
        ports, body = read_subckt(text, cell)
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    header, extras = deck_parts(run_deck, f"x{cell}")
    levels = precharge_levels(cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the cell without its clamps beside the run's cells
    body = remove_clamps(body)
    own = folder / f"{label}.spice"
    own.write_text("\n".join([f".subckt {label} {' '.join(ports)}"] + body + [".ends"]) + "\n")
    waves = simulate(folder / "run", unclamped_deck(header, [netlist, own], cell, ports, extras, vdd, levels))
    deck_path = folder / "run" / "deck.sp"

    # Measure the P side on the rising copy and the N side on the falling one
    result = {}
    for side, copy, source, direction in (("p", label, "a", "rise"), ("n", f"{label}{HIGH}", "a_high", "fall")):
        edge = measure.crossing(waves["time"], waves[f"v({source})"], vdd / 2, direction)
        copy_header, copy_extras = deck_parts(deck_path, f"x{copy}")
        copy_extras = [rename_nets(line, {f"vdd_{copy}": "vdd"}) for line in copy_extras]
        found = side_figures(label, side, waves, vdd, edge, copy_header, ports, body, copy_extras, levels, folder,
                             copy)
        result.update({name.replace(f"{copy}_", f"{label}_", 1): value for name, value in found.items()})
    return result
