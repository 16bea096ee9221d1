# Charge sharing of the boosted nodes

import re
from pathlib import Path

from pokick import measure
from pokick.characterise import CharacteriseError, read_cells
from pokick.measure import MeasureError
from pokick.spice import SpiceError, control_lines, element_nets, nodeset_line, read_subckt, rename_nets, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells/boot15.toml"

# Each side's boosted node, its precharged partner, the input level that holds
# the boost in the second simulation, and the sign of the boost
SIDES = {
    "p": {"node": "p", "partner": "pp", "hold": "vdd", "sign": -1},
    "n": {"node": "n", "partner": "nn", "hold": "0", "sign": 1},
}

# Nets that start at the opposite rail and join the boosted pair while A holds the boost,
# so that they count in C_pre: bsee_4's P1 and N1
JOINED = {"bsee_4": {"p": ("p1",), "n": ("n1",)}}

SETTLE = 200e-9
BEFORE = 1e-9
RAMP_NS = 100


# Netlist

def split_boost(body, side):
    """The cell's elements without the boost capacitance of one side, and that capacitance.

    Every element that touches only INB and the side's two boosted nets is boost
    capacitance: the MOS capacitor and the wiring between its plates.
    """
    boosted = {SIDES[side]["node"], SIDES[side]["partner"]}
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

def precharge_levels(cell, path=CELLS):
    """The cell's nodeset tables, as shares of VDD for each level of A."""
    try:
        _, cells = read_cells(path)
    except CharacteriseError as error:
        raise MeasureError(str(error)) from None
    if "nodeset" not in cells.get(cell, {}):
        raise MeasureError(f"{path}: {cell} has no nodeset table, so its second simulation can't start "
                           f"at the true operating point")
    return cells[cell]["nodeset"]


def start_levels(cell, run_deck, label, vdd, path=CELLS):
    """The characteriser's levels of a cell that it holds, or else the deck's own."""
    try:
        _, cells = read_cells(path)
    except CharacteriseError as error:
        raise MeasureError(str(error)) from None
    if cell in cells:
        return precharge_levels(cell, path)
    return deck_levels(run_deck, label, vdd)


def deck_levels(run_deck, label, vdd):
    """Precharge levels from the .nodeset lines of the deck that ran, x{label} with A low and its copy with A high.

    The drivers that the characteriser does not hold yet start from these.
    """
    try:
        text = Path(run_deck).read_text()
    except OSError as error:
        raise MeasureError(f"{run_deck}: {error.strerror}") from None
    levels = {}
    for level, instance in (("low", f"x{label}"), ("high", f"x{label}_high")):
        found = {}
        for line in text.lower().splitlines():
            if line.startswith(".nodeset"):
                found.update(re.findall(rf"v\({instance}\.(\w+)\)=(\S+)", line))
        if not found:
            raise MeasureError(f"{run_deck}: no .nodeset for {instance}, so the second simulation can't start "
                               f"at the true operating point")
        shares = {}
        for net, value in found.items():
            try:
                shares[net] = 1.0 if value == "{vdd}" else float(value) / vdd
            except ValueError:
                raise MeasureError(f"{run_deck}: .nodeset of {instance}.{net} is {value!r}, not {{vdd}} "
                                   f"or a number") from None
        levels[level] = shares
    return levels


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
    """The cell without its boost capacitance, the boosted pair forced along the phases.

    Each phase gives the pair's start and end voltage and Y's. Node and partner
    move together, so the transfer device between them carries no current. Each
    joined net follows the partner.
    """
    config = SIDES[side]
    node, partner = config["node"], config["partner"]
    hold = vdd if config["hold"] == "vdd" else 0
    lines = ["* boosted pair forced"] + header
    lines += [f".subckt {cell}_shared {' '.join(ports)}"] + rest + [".ends"]
    nets = {port.lower(): port.lower() for port in ports}
    nets.update({"a": "a", "y": "y", "vdd": "vdd", "vss": "0"})
    lines.append(f"{instance} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}_shared")
    lines += extras

    # Start the other side's nets at their precharge levels for the held A
    forced = (node, partner, *joined)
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
        *(f"vjoined_{net} {instance}.{net} 0 {ramp(pair)}" for net in joined),
        f"vy y 0 {ramp(output)}",
        f".tran 0.1n {time + 1}n",
    ]
    vectors = ["i(vnode)", "i(vpartner)"] + [f"i(vjoined_{net})" for net in joined]
    return "\n".join(lines + control_lines(vectors)) + "\n"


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
    joined = JOINED.get(cell, {}).get(side, ())
    forced = simulate(Path(folder) / f"{label}_{side}_forced",
                         node_deck(header, cell, ports, rest, extras, instance, side, vdd, phases, levels, joined))
    precharged = ["vpartner"] + [f"vjoined_{net}" for net in joined]
    step_charge = sum(delivered(forced, source, 0) for source in ["vnode"] + precharged)
    parasitic_step = step_charge / (phases[0][1] - phases[0][0])
    precharge_charge = sum(delivered(forced, source, phase) for source in precharged for phase in (1, 2))
    precharge = precharge_charge / (phases[2][1] - phases[1][0])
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


def figures(cell, waves, vdd, rise_edge, fall_edge, netlist, run_deck, folder, label=None):
    """Charge-sharing figures of both sides of one boosted driver, instance x{label} of cell."""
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
    levels = start_levels(cell, run_deck, label, vdd)
    result = {}
    for side, edge in (("p", rise_edge), ("n", fall_edge)):
        result.update(side_figures(cell, side, waves, vdd, edge, header, ports, body, extras, levels, folder, label))
    return result
