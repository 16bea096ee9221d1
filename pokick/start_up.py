# Start-up bench

import argparse
import bisect
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pokick import drivers, measure, pockets, spice
from pokick.measure import MeasureError
from pokick.own_netlist import JUNCTIONS as CAPACITORS
from pokick.spice import SpiceError, control_lines, element_nets, run_ngspice, spice_number

LEVELS = ("low", "high")
RAMP, AFTER, EDGE = "ramp", "after", "edge"
PHASE_WORDS = {RAMP: "during the ramp", AFTER: "after the ramp", EDGE: "after A's fall"}

# Phases of both runs, where only the run with A high has the edge after A's fall
PHASES = (RAMP, AFTER)
NODES = ("p", "pp", "n", "nn")
VSS = drivers.VSS
SETTLED = drivers.SETTLED

# A level that still moves over the hold's last microsecond has been held too briefly
SETTLE_WINDOW = 1e-6

# Keep the run with A high going past A's fall for as long as the driver bench waits
# for Y to settle after an edge, so that the edge's worst point lies inside it
EDGE_WINDOW = drivers.BOOST_READ


# Files that the command writes in the run's folder
RUN_DECK = "run.sp"
NETLIST = "junctions.spice"
RUN_LOG = "run.log"

# The kit's pre-layout diffusion of an hv device, which its model takes when as is 0
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6


@dataclass(frozen=True)
class Junction:
    pocket: str
    anode: str
    cathode: str
    diode: str

    @property
    def name(self):
        return f"{self.anode.upper()} above {self.cathode.upper()}"

    @property
    def other(self):
        return self.cathode if self.anode == self.pocket else self.anode


# Each pocket's junctions: the four of pokick.drivers.forward_bias, then the pocket's well
JUNCTIONS = (
    Junction("p", "p", "vss", "dantenna"),
    Junction("p", "p", "pp", "dantenna"),
    Junction("n", "vdd", "n", "dpantenna"),
    Junction("n", "nn", "n", "dpantenna"),
    Junction("p", "p", "vdd", "dpwdnw"),
    Junction("n", "vss", "n", "ddnwpsub"),
)

# The run's element that carries each pocket's well junction
WELLS = {"dpwdnw": ("isolbox", "p"), "ddnwpsub": ("ddnwpsub", "n")}
WELL_MODELS = ("isolbox", "dpwdnw", "ddnwpsub")


@dataclass
class Run:
    cell: str
    level: str
    supply: float
    time: list
    signals: dict
    ramp_end: float
    hold_end: float

    @property
    def bootstrapped(self):
        return all(node in self.signals for node in NODES)

    # Put the hold's last point, where A starts to fall, both after the ramp and in the edge,
    # so that the edge starts from the level that the fall meets, wherever ngspice puts the
    # next time point
    def phases_at(self, moment):
        if moment <= self.ramp_end:
            return [RAMP]
        if self.level == "low" or moment < self.hold_end:
            return [AFTER]
        return [AFTER, EDGE] if moment == self.hold_end else [EDGE]


@dataclass
class Worst:
    junction: Junction
    volts: float
    moment: float


# Waveforms

def columns_of(cell):
    names = {"a": "v(a)", "vdd": f"v(vdd_{cell})", "y": f"v(y_{cell})"}
    names.update({node: f"v(x{cell}.{node})" for node in NODES})
    return names


def label_of(path):
    stem = Path(path).stem
    match = re.fullmatch(r"start_up_(low|high)_(\w+)", stem)
    if not match:
        raise MeasureError(f"{path}: not a start_up_LEVEL_CELL.txt file")
    return match.group(1), match.group(2)


def read_run(path, supply):
    """One run's waveforms, with P, PP, N and NN if the file has any of them."""
    level, cell = label_of(path)
    columns = measure.read_wrdata(path)
    names = columns_of(cell)
    if not any(names[node] in columns for node in NODES):
        names = {key: name for key, name in names.items() if key not in NODES}
    signals = {}
    for key, name in names.items():
        if name not in columns:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(columns)})")
        signals[key] = columns[name]
    time = columns["time"]
    signals["vss"] = [VSS] * len(time)

    # Check the start from 0 V, which only uic gives
    for key, values in signals.items():
        if abs(values[0]) > SETTLED * supply:
            raise MeasureError(f"{path}: {key.upper()} starts at {values[0]:.4g} V, so the run did not start "
                               f"with every node at 0 V")

    # Find where the supply reaches VDD
    highest = max(signals["vdd"])
    if highest < (1 - SETTLED) * supply:
        raise MeasureError(f"{path}: the supply ramp never reaches VDD: it peaks at {highest:.4g} V "
                           f"of {supply:.4g} V")
    ramp_end = measure.crossing(time, signals["vdd"], (1 - SETTLED) * supply, "rise")

    # Check that A is at the level that the file names, and find where the hold ends
    if level == "low":
        if max(signals["a"]) > SETTLED * supply:
            raise MeasureError(f"{path}: A rises to {max(signals['a']):.4g} V in a run with A low")
        hold_end = time[-1]
    else:
        hold_end = fall_of(path, time, signals["a"], supply, ramp_end)
    if hold_end - ramp_end <= SETTLE_WINDOW:
        raise MeasureError(f"{path}: the hold after the ramp lasts {(hold_end - ramp_end) * 1e6:.3g} us, "
                           f"not over {SETTLE_WINDOW * 1e6:.3g} us")
    if level == "high" and time[-1] - hold_end < EDGE_WINDOW:
        raise MeasureError(f"{path}: the run ends {(time[-1] - hold_end) * 1e9:.4g} ns after A's fall, "
                           f"short of {EDGE_WINDOW * 1e9:.4g} ns")
    return Run(cell, level, supply, time, signals, ramp_end, hold_end)


# End the hold at the last time point before A crosses 99% of VDD on its fall, not at the
# crossing, because Y and N follow A's edge through gate capacitance within picoseconds
def fall_of(path, time, a, supply, ramp_end):
    """The last moment of the hold before A's one fall after the ramp, in a run with A high."""
    try:
        fall = measure.crossing(time, a, (1 - SETTLED) * supply, "fall", ramp_end)
    except MeasureError:
        raise MeasureError(f"{path}: A never falls from VDD after the ramp in a run with A high") from None
    if a[-1] > SETTLED * supply:
        raise MeasureError(f"{path}: A ends at {a[-1]:.4g} V in a run with A high, which falls to VSS "
                           f"after the hold")
    try:
        again = measure.crossing(time, a, (1 - SETTLED) * supply, "rise", fall)
    except MeasureError:
        return time[bisect.bisect_left(time, fall) - 1]
    raise MeasureError(f"{path}: A leaves VDD at {fall * 1e6:.4g} us and returns at {again * 1e6:.4g} us "
                       f"in a run with A high, which falls once")


# Levels after the ramp

class Unsettled(MeasureError):
    """Levels that still move where the hold ends, beside the figures that could be read."""

    def __init__(self, messages, figures):
        super().__init__("; ".join(messages))
        self.messages = messages
        self.figures = figures


def level_at_hold_end(run, node):
    return measure.value_at(run.time, run.signals[node], run.hold_end)


def settled_level(run, node):
    """The node's level where the hold ends, refused while it still moves."""
    start = run.hold_end - SETTLE_WINDOW
    lowest, highest = drivers.extremes(run.time, run.signals[node], start, run.hold_end)
    if highest - lowest > SETTLED * run.supply:
        raise MeasureError(f"{run.cell} with A {run.level}: {node.upper()} moves {(highest - lowest) * 1e3:.3g} mV "
                           f"in the hold's last {SETTLE_WINDOW * 1e6:.3g} us, over {SETTLED:.0%} of "
                           f"{run.supply:.4g} V, so the hold is too short for it to settle")
    return level_at_hold_end(run, node)


def levels(run):
    """The levels where the hold ends. A level that still moves leaves out its own figure only."""
    readings = {"y_error_pct": lambda: 100 * abs(settled_level(run, "y") - level_at_hold_end(run, "a")) / run.supply}
    if run.bootstrapped and run.level == "low":
        readings["p_from_vss_v"] = lambda: abs(settled_level(run, "p") - VSS)
    elif run.bootstrapped:
        readings["n_from_vdd_v"] = lambda: abs(level_at_hold_end(run, "vdd") - settled_level(run, "n"))

        # Read P where the hold ends, because with MN4 diode-connected it still falls slowly
        readings["p_level_v"] = lambda: level_at_hold_end(run, "p") - VSS
    figures, messages = {}, []
    for name, reading in readings.items():
        try:
            figures[name] = reading()
        except MeasureError as error:
            messages.append(str(error))
    if messages:
        raise Unsettled(messages, figures)
    return figures


# Forward bias

def junction_bias(run, junction):
    anode, cathode = run.signals[junction.anode], run.signals[junction.cathode]
    return [high - low for high, low in zip(anode, cathode)]


def worst_junctions(run):
    """The most forward-biased junction of each pocket during the ramp, after it, and after A's fall."""
    found = {}
    for junction in JUNCTIONS:
        for moment, volts in zip(run.time, junction_bias(run, junction)):
            for phase in run.phases_at(moment):
                key = (junction.pocket, phase)
                if key not in found or volts > found[key].volts:
                    found[key] = Worst(junction, volts, moment)
    return found


# Junction sizes

def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            values[key.lower()] = text
    return values


def number(text, where):
    try:
        return spice_number(text)
    except SpiceError:
        raise MeasureError(f"{where}: not a number: {text!r}") from None


def diffusion_sizes(line):
    """Source and drain area in um2 and perimeter in um, as given or as the kit's model estimates them."""
    values = parameters(line.split())
    given = {key: number(values[key], line) for key in ("as", "ad", "ps", "pd") if key in values}
    multiplier = number(values.get("m", "1"), line)
    if given.get("as", 0) > 1e-50:
        missing = [key for key in ("ad", "ps", "pd") if key not in given]
        if missing:
            raise MeasureError(f"no {', '.join(missing)} beside as on {line!r}")
        sizes = given
    else:
        if "w" not in values:
            raise MeasureError(f"neither as nor w on {line!r}")
        width = number(values["w"], line)
        fingers = round(number(values.get("ng", "1"), line))
        finger = max(width / fingers, WMIN)

        # Take the kit's rule for an odd and an even number of fingers
        if fingers % 2:
            area = finger * (Z1 + (fingers - 1) / 2 * Z2)
            perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
            sizes = {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
        else:
            sizes = {
                "as": finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
                "ad": finger * Z2 / 2 * fingers,
                "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2),
                "pd": (finger + Z2) * fingers,
            }
    return {key: value * multiplier for key, value in sizes.items()}


def junction_diffusion(body, junction):
    """Area in um2, perimeter in um and count of the diffusions on a pocket's device junction."""
    area = perimeter = 0.0
    count = 0
    for line in body:
        nets = element_nets(line)
        if nets is None or len(nets) != 4:
            continue
        drain, _, source, bulk = nets
        if bulk != junction.pocket:
            continue
        sizes = None
        for net, end in ((source, "s"), (drain, "d")):
            if net == junction.other:
                sizes = sizes or diffusion_sizes(line)
                area += sizes[f"a{end}"] * 1e12
                perimeter += sizes[f"p{end}"] * 1e6
                count += 1
    if not count:
        raise MeasureError(f"no device in the {junction.pocket.upper()} pocket has a source or drain on "
                           f"{junction.other.upper()}, so {junction.name} has no size")
    return area, perimeter, count


def well_element(body, junction, added=()):
    """Parameters of the run's one element that carries a pocket's well junction, in the cell or from the deck."""
    model, pocket = WELLS[junction.diode]
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) >= 2 and positional[-1].lower() == model and positional[0].lower() == pocket:
            found.append(" ".join(word for word in words[1:] if "=" in word))
    found += [element.sizes for element in added if element.model == model and element.node == pocket]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {model} elements on {pocket.upper()} in the run's netlist and deck, "
                           f"not one, so {junction.name} has no size")
    return found[0]


def diode_line(index, junction, size):
    """The kit's diode for one junction, anode on node j{index} and cathode on ground."""
    node = f"j{index}"
    if junction.diode in ("dantenna", "dpantenna"):
        area, perimeter, count = size
        return f"xj{index} {node} 0 {junction.diode} dev_a={area:.6g} dev_p={perimeter:.6g} dev_c={4 * count}"
    if junction.diode == "dpwdnw":
        return f"xj{index} {node} 0 dpwdnw {size}"
    return f"xj{index} 0 {node} ddnwpsub {size}"


def size_text(junction, size):
    if junction.diode in ("dantenna", "dpantenna"):
        area, perimeter, count = size
        return f"{area:.4g} um2 and {perimeter:.4g} um in {count} diffusion{'s' if count > 1 else ''}"
    return f"the run's {WELLS[junction.diode][0]} element, {size}"


# Second simulation

def diode_library():
    return spice.models_folder() / "diodes.lib"


def current_deck(points, temperature):
    """Each junction's kit diode held at its forward voltage.

    ngspice puts gmin across every diode, 1 pA/V by default, which at -40 C is
    larger than the junction's own current, so the deck sets it far below.
    """
    lines = ["* forward currents of the pocket junctions", f".include {diode_library()}",
             f".temp {temperature:.6g}", ".option gmin=1e-30"]
    for index, (junction, size, volts) in enumerate(points):
        lines += [f"vj{index} j{index} 0 {volts:.10g}", diode_line(index, junction, size)]
    lines.append(".tran 0.1n 1n")
    vectors = [f"i(vj{index})" for index in range(len(points))]
    return "\n".join(lines + control_lines(vectors)) + "\n"


def forward_currents(points, temperature, folder):
    """Current in A from anode to cathode of each (junction, size, volts), from the kit's diode models."""
    if not diode_library().exists():
        raise MeasureError(f"{diode_library()}: no such file")
    try:
        waves = run_ngspice(folder, current_deck(points, temperature))
    except SpiceError as error:
        raise MeasureError(f"the junction current simulation failed: {error}") from None
    return [-waves[f"i(vj{index})"][-1] for index in range(len(points))]


def deck_lines(folder):
    deck = folder / RUN_DECK
    try:
        return deck.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from None


def run_netlist(folder):
    """The netlist that the run's deck includes, with the kit's well elements in place of the capacitors."""
    if f".include {NETLIST}" not in (line.strip() for line in deck_lines(folder)):
        raise MeasureError(f"{folder / RUN_DECK}: no .include {NETLIST}, so the run's junction sizes are unknown")
    try:
        return (folder / NETLIST).read_text()
    except OSError as error:
        raise MeasureError(f"{folder / NETLIST}: {error.strerror}") from None


def junction_sizes(cell, junctions, body, folder):
    """Each junction's size from the cell's lines in the run's netlist and the deck's well elements on it."""
    added = [element for element in well_elements(deck_lines(folder)) if element.instance == f"x{cell}"]
    sizes = {}
    for junction in junctions:
        if junction.diode in WELLS:
            sizes[junction] = well_element(body, junction, added)
        else:
            sizes[junction] = junction_diffusion(body, junction)
    return sizes


# Pocket junctions

def statements(lines):
    """Each statement of a netlist as its first and last line index and its text, continuations joined."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, text = found[-1]
            found[-1] = (first, index, f"{text} {line[1:].strip()}")
        else:
            found.append((index, index, line.strip()))
    return found


def subcircuit(found, cell):
    """Positions of a subcircuit's .subckt and .ends statements, and its ports by their lower-case names."""
    start = None
    for position, (_, _, text) in enumerate(found):
        words = text.lower().split()
        if start is None and words[:1] == [".subckt"] and words[1:2] == [cell.lower()]:
            start = position
        elif start is not None and words[:1] == [".ends"]:
            ports = [word for word in found[start][2].split()[2:] if "=" not in word]
            return start, position, {port.lower(): port for port in ports}
    if start is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    raise MeasureError(f"subcircuit {cell} has no .ends")


def cell_lines(text, cell):
    """A subcircuit's ports in order and its statements, comments left out."""
    found = statements(text.splitlines())
    start, end, ports = subcircuit(found, cell)
    body = [statement for _, _, statement in found[start + 1:end] if statement and not statement.startswith("*")]
    return list(ports.values()), body


def has_pockets(cell, body):
    """Whether a cell has P, PP, N and NN, refusing one that has only some of them."""
    nets = {net for line in body for net in element_nets(line) or []}
    found = [node for node in NODES if node in nets]
    if found and len(found) < len(NODES):
        missing = [node.upper() for node in NODES if node not in found]
        raise MeasureError(f"{cell} has {', '.join(node.upper() for node in found)} but no {', '.join(missing)}, "
                           f"so it is neither a bootstrapped driver nor a plain buffer")
    return bool(found)


def carries_capacitors(body):
    names = {capacitor["name"].lower() for capacitor in CAPACITORS.values()}
    return any(line.split()[0].lower() in names for line in body)


@dataclass(frozen=True)
class WellElement:
    name: str
    model: str
    nets: tuple
    sizes: str

    @property
    def instance(self):
        return self.nets[0].rpartition(".")[0]

    @property
    def node(self):
        return self.nets[0].rpartition(".")[2]

    def text(self):
        return f"{self.name} ({self.model} on {' '.join(self.nets)})"


def well_elements(lines):
    """The kit's well elements that a bench or deck places itself."""
    found = []
    for _, _, statement in statements(lines):
        words = statement.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words and words[0][0].lower() == "x" and len(positional) > 1 and positional[-1].lower() in WELL_MODELS:
            found.append(WellElement(words[0], positional[-1].lower(), tuple(net.lower() for net in positional[:-1]),
                                     " ".join(word for word in words[1:] if "=" in word)))
    return found


def instance_nets(lines):
    """The nets of each cell's instance x<cell> in a bench."""
    nets = {}
    for _, _, statement in statements(lines):
        words = [word.lower() for word in statement.split() if "=" not in word]
        if len(words) > 2 and words[0] == f"x{words[-1]}":
            nets[words[-1]] = words[1:-1]
    return nets


def check_added_wells(bench, cell, ports, nets, added):
    """The bench's isolbox on P and ddnwpsub on N of a driver whose netlist carries no pocket junction."""
    if len(nets) != len(ports):
        raise MeasureError(f"{bench}: x{cell} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    rails = dict(zip((port.lower() for port in ports), nets))
    missing = [rail.upper() for rail in ("vdd", "vss") if rail not in rails]
    if missing:
        raise MeasureError(f"subcircuit {cell} has no port {' or '.join(missing)} for the well elements")
    wanted = [("isolbox", (f"x{cell}.p", rails["vdd"], rails["vss"])), ("ddnwpsub", (f"x{cell}.n", rails["vss"]))]
    if sorted((element.model, element.nets) for element in added) != sorted(wanted):
        expected = " and ".join(f"one {model} on {' '.join(terminals)}" for model, terminals in wanted)
        actual = ", ".join(element.text() for element in added) or "none"
        raise MeasureError(f"{bench}: {cell}'s netlist carries no CJP or CJN, so the bench must add exactly "
                           f"{expected}, but it adds {actual}")

    # Refuse an element without a size of its own, where the kit's default of 3 um would stand in
    for element in added:
        values = parameters(element.sizes.split())
        for key in ("l", "w"):
            if key not in values or not number(values[key], element.name) > 0:
                raise MeasureError(f"{bench}: {element.name} gives no positive {key} for {cell}'s "
                                   f"{element.node.upper()} pocket")


def element_for(side, words, ports, sizes):
    """The kit's element that stands for one of the own netlist's junction capacitors."""
    capacitor = CAPACITORS[side]
    name, rail = capacitor["name"], capacitor["rail"].lower()
    if len(words) < 4:
        raise MeasureError(f"{name} is not a capacitor line: {' '.join(words)!r}")
    nets = [net.lower() for net in words[1:3]]
    if sorted(nets) != sorted([side, rail]):
        raise MeasureError(f"{name} lies on {words[1]} and {words[2]}, not on {side.upper()} and {rail.upper()}")
    value = number(words[3], name)
    if not value > 0:
        raise MeasureError(f"{name} of {words[3]} is not a capacitance")
    node = words[1] if nets[0] == side else words[2]
    terminals = [node, ports["vdd"], ports["vss"]] if side == "p" else [node, ports["vss"]]
    return value, f"X{name} {' '.join(terminals)} {capacitor['pocket']} {sizes[side].element()}"


def swap_junctions(text, cell, sizes):
    """The netlist with the cell's CJP and CJN replaced by the kit's isolbox and ddnwpsub elements."""
    lines = text.splitlines()
    found = statements(lines)
    start, end, ports = subcircuit(found, cell)
    missing = [rail.upper() for rail in ("vdd", "vss") if rail not in ports]
    if missing:
        raise MeasureError(f"subcircuit {cell} has no port {' or '.join(missing)} for the well elements")

    # Find each capacitor once in the cell
    replaced, notes = {}, []
    names = {capacitor["name"].lower(): side for side, capacitor in CAPACITORS.items()}
    for first, last, statement in found[start + 1:end]:
        words = statement.split()
        side = names.get(words[0].lower()) if words else None
        if side is None:
            continue
        if side in replaced:
            raise MeasureError(f"two {CAPACITORS[side]['name']} in {cell}")
        value, element = element_for(side, words, ports, sizes)
        replaced[side] = (first, last, value, element)
        notes.append(f"start_up: {cell}'s {CAPACITORS[side]['name']} of {value * 1e15:.4g} fF becomes {element}")
    absent = [CAPACITORS[side]["name"] for side in CAPACITORS if side not in replaced]
    if absent:
        raise MeasureError(f"no {' or '.join(absent)} in {cell}, so its pocket junctions are unknown")

    # Write each element where its capacitor stood, dropping the capacitor's continuation lines
    out = list(lines)
    for side, (first, last, value, element) in sorted(replaced.items(), key=lambda item: -item[1][0]):
        out[first:last + 1] = [f"* {CAPACITORS[side]['name']} of {value * 1e15:.4g} fF as the kit's element "
                               f"at the drawn size", element]
    return "\n".join(out) + "\n", notes


# Deck

def bench_lines(bench):
    try:
        body = spice.bench_body(bench)
        title = Path(bench).read_text().splitlines()[0]
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    return title, body


def setting_file(environment, name):
    if not environment.get(name):
        raise MeasureError(f"{name} is not set")
    path = Path(environment[name])
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{name}: {path}: {error.strerror}") from None


def prepare(bench, layouts, environment, folder):
    """Write the run's netlist and deck, and return the waveform files of each cell."""
    # Write the deck from the bench and signoff's header
    title, body = bench_lines(bench)
    header = setting_file(environment, "SIGNOFF_HEADER").splitlines()
    text = setting_file(environment, "SIGNOFF_NETLIST")
    (folder / RUN_DECK).write_text("\n".join([title] + header + [f".include {NETLIST}"] + body) + "\n")
    cells = expected_files(folder / RUN_DECK)

    # Refuse a well element that stands on no pocket of a measured cell
    added = well_elements(body)
    instances = instance_nets(body)
    measured = {f"x{cell}" for cell in cells}
    for element in added:
        if element.instance not in measured:
            raise MeasureError(f"{bench}: {element.text()} stands on no pocket of a measured cell")

    # Take each cell's pocket junctions from its netlist or from the bench, never from both
    for cell in cells:
        if cell not in instances:
            raise MeasureError(f"{bench}: no instance x{cell} of {cell}")
        ports, lines = cell_lines(text, cell)
        own = [element for element in added if element.instance == f"x{cell}"]
        if not has_pockets(cell, lines):
            if own:
                raise MeasureError(f"{bench}: {own[0].text()} is a well element on {cell}, a plain buffer "
                                   f"without pockets")
            print(f"start_up: {cell} has no P, PP, N or NN, so only Y is measured")
        elif carries_capacitors(lines):
            if own:
                raise MeasureError(f"{bench}: {own[0].text()} adds a well element of its own to {cell}, whose "
                                   f"netlist carries CJP and CJN, so the run would count a pocket junction twice")
            try:
                sizes = pockets.drawn(Path(layouts) / f"{cell}.gds", cell)
            except pockets.PocketError as error:
                raise MeasureError(str(error)) from None
            text, notes = swap_junctions(text, cell, sizes)
            for note in notes:
                print(note)
        else:
            check_added_wells(bench, cell, ports, instances[cell], own)
            print(f"start_up: {cell} carries no CJP or CJN, so it runs with the bench's "
                  f"{' and '.join(f'{element.model} {element.sizes} on {element.node.upper()}' for element in own)}")
    (folder / NETLIST).write_text(text)
    return cells


def simulate(folder, cells, environment):
    """Run the deck with one ngspice thread in the run's folder."""

    # Remove waveforms that an earlier run left, so that a run which writes none can't pass on them
    for files in cells.values():
        for name in files.values():
            (folder / name).unlink(missing_ok=True)
    print(f"start_up: running ngspice on {folder / RUN_DECK}")
    started = time.monotonic()
    try:
        spice.run_deck(folder, RUN_DECK, RUN_LOG, environment)
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    print(f"start_up: ngspice took {time.monotonic() - started:.1f} s")


# Figures

def expected_files(run_deck):
    """The waveform files that the deck's wrdata lines name."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{run_deck}: {error.strerror}") from None
    names = [line.split()[1] for line in lines if line.split()[:1] == ["wrdata"] and len(line.split()) > 1]
    names = [name for name in names if name.startswith("start_up_")]
    if not names:
        raise MeasureError(f"{run_deck}: no wrdata line writes a start_up_LEVEL_CELL.txt file")
    cells = {}
    for name in names:
        level, cell = label_of(name)
        cells.setdefault(cell, {})[level] = name
    for cell, files in cells.items():
        for level in LEVELS:
            if level not in files:
                raise MeasureError(f"{run_deck}: no run of {cell} with A {level}")
    return cells


def temperature_from(environment):
    temperature = drivers.setting(environment, "SIGNOFF_TEMP")
    if not math.isfinite(temperature):
        raise MeasureError(f"SIGNOFF_TEMP of {environment['SIGNOFF_TEMP']!r} is not a temperature")
    return temperature


def check_kind(cell, body, runs, files):
    """Hold each run's pocket columns to what the cell's lines in the run's netlist show."""
    expected = has_pockets(cell, body)
    for level, run in runs.items():
        if run.bootstrapped and not expected:
            raise MeasureError(f"{files[level]} has P, PP, N and NN, which {cell} lacks in the run's netlist")
        if expected and not run.bootstrapped:
            raise MeasureError(f"{files[level]} has no column of P, PP, N or NN, which {cell} has in the "
                               f"run's netlist")


def measure_cell(cell, files, folder, supply, temperature):
    """Figures of one cell's two runs, and lines that name each worst junction."""
    figures, notes, points = {}, [], []
    runs = {level: read_run(folder / files[level], supply) for level in LEVELS}
    for level, run in runs.items():
        # Leave out a level that still moves, so that its row alone fails as unmeasured here and
        # the command still exits 0 with every other figure of the corner
        try:
            found = levels(run)
        except Unsettled as error:
            found = error.figures
            for message in error.messages:
                print(f"start_up: {cell}: a figure left out: {message}", file=sys.stderr)
        figures.update({f"{level}_{name}": value for name, value in found.items()})
        if run.bootstrapped:
            for (pocket, phase), worst in worst_junctions(run).items():
                figures[f"{level}_{pocket}_forward_{phase}_v"] = worst.volts
                points.append((level, pocket, phase, worst))
    low, high = runs["low"], runs["high"]
    notes.append(f"start_up: {cell} at {supply:.4g} V and {temperature:.4g} C, VDD reached at "
                 f"{low.ramp_end * 1e6:.4g} us, held to {low.hold_end * 1e6:.4g} us with A low, and with A high "
                 f"held to {high.hold_end * 1e6:.4g} us, where A falls, and run to {high.time[-1] * 1e6:.4g} us")

    # Check the pockets against the run's netlist, keeping the voltages if it can't be read
    try:
        _, body = cell_lines(run_netlist(folder), cell)
    except MeasureError as error:
        raise drivers.PartialMeasure(f"the run's netlist: {error}", figures) from None
    check_kind(cell, body, runs, files)
    if not points:
        return figures, notes

    # Run the kit's diodes at each worst point, keeping the voltages if that fails
    print(f"start_up: {cell}: {len(points)} junction currents from the kit's diode models")
    try:
        sizes = junction_sizes(cell, {worst.junction for *_, worst in points}, body, folder)
        currents = forward_currents([(worst.junction, sizes[worst.junction], worst.volts) for *_, worst in points],
                                    temperature, folder / "start_up_currents" / cell)
    except MeasureError as error:
        raise drivers.PartialMeasure(f"junction currents: {error}", figures) from None
    for (level, pocket, phase, worst), current in zip(points, currents):
        figures[f"{level}_{pocket}_forward_{phase}_pa"] = current * 1e12
        notes.append(f"start_up: {cell} with A {level}, {pocket.upper()} pocket {PHASE_WORDS[phase]}: "
                     f"{worst.junction.name} by {worst.volts:.4g} V at {worst.moment * 1e6:.4g} us, "
                     f"{current * 1e12:.4g} pA from the kit's {worst.junction.diode} "
                     f"({size_text(worst.junction, sizes[worst.junction])}), a model fitted for reverse bias")
    return figures, notes


def report(folder, supply, temperature):
    """Print every driver's figures from a finished run, and return the command's status."""
    try:
        cells = expected_files(folder / RUN_DECK)
    except MeasureError as error:
        print(f"start_up: error: {error}", file=sys.stderr)
        return 1

    # Measure every driver, so that one failure still shows the others
    failures = 0
    for cell, files in cells.items():
        print(f"start_up: measuring {cell}")
        try:
            figures, notes = measure_cell(cell, files, folder, supply, temperature)
        except drivers.PartialMeasure as error:
            print(f"start_up: error: {cell}: {error}; the voltages follow", file=sys.stderr)
            failures += 1
            figures, notes = error.figures, []
        except MeasureError as error:
            print(f"start_up: error: {cell}: {error}", file=sys.stderr)
            failures += 1
            continue
        for note in notes:
            print(note)
        for name, value in figures.items():
            print(f"{cell}_{name} = {value:.6g}")
    return 1 if failures else 0


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(description="the start-up bench on the cell's netlist with the kit's pocket "
                                                 "junction elements in place of CJP and CJN")
    parser.add_argument("bench", help="the bench deck, which adds no well element")
    parser.add_argument("--layouts", required=True, help="folder of CELL.gds, whose pockets give the elements' sizes")
    arguments = parser.parse_args(argv)
    try:
        supply = drivers.supply_from(environment)
        temperature = temperature_from(environment)
        if not environment.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(environment["SIGNOFF_DIR"])
        cells = prepare(arguments.bench, arguments.layouts, environment, folder)
        simulate(folder, cells, environment)
    except MeasureError as error:
        print(f"start_up: error: {error}", file=sys.stderr)
        return 1
    return report(folder, supply, temperature)


if __name__ == "__main__":
    sys.exit(main())
