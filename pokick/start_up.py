# Start-up bench measurements

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pokick import drivers, measure
from pokick.characterise import CharacteriseError, control_lines, run_ngspice
from pokick.charge_sharing import element_nets, read_subckt
from pokick.fault_bench import FaultBenchError, spice_number
from pokick.measure import MeasureError

LEVELS = ("low", "high")
PHASES = ("ramp", "after")
PHASE_WORDS = {"ramp": "during the ramp", "after": "after the ramp"}
NODES = ("p", "pp", "n", "nn")
VSS = drivers.VSS
SETTLED = drivers.SETTLED

# A level that still moves over the run's last microsecond has been held too briefly
SETTLE_WINDOW = 1e-6

DIODES = Path("ihp-sg13g2/libs.tech/ngspice/models/diodes.lib")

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

# The bench's element that carries each pocket's well junction
WELLS = {"dpwdnw": ("isolbox", "p"), "ddnwpsub": ("ddnwpsub", "n")}


@dataclass
class Run:
    cell: str
    level: str
    supply: float
    time: list
    signals: dict
    ramp_end: float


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
    level, cell = label_of(path)
    columns = measure.read_wrdata(path)
    signals = {}
    for key, name in columns_of(cell).items():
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
    if time[-1] - ramp_end <= SETTLE_WINDOW:
        raise MeasureError(f"{path}: the hold after the ramp lasts {(time[-1] - ramp_end) * 1e6:.3g} us, "
                           f"not over {SETTLE_WINDOW * 1e6:.3g} us")

    # Check that A is at the level that the file names
    a_end = signals["a"][-1]
    if level == "low" and max(signals["a"]) > SETTLED * supply:
        raise MeasureError(f"{path}: A rises to {max(signals['a']):.4g} V in a run with A low")
    if level == "high" and a_end < (1 - SETTLED) * supply:
        raise MeasureError(f"{path}: A ends at {a_end:.4g} V in a run with A high")
    return Run(cell, level, supply, time, signals, ramp_end)


# Levels after the ramp

def settled_level(run, node):
    """The node's level at the end of the run, refused while it still moves."""
    start = run.time[-1] - SETTLE_WINDOW
    lowest, highest = drivers.extremes(run.time, run.signals[node], start, run.time[-1])
    if highest - lowest > SETTLED * run.supply:
        raise MeasureError(f"{run.cell} with A {run.level}: {node.upper()} moves {(highest - lowest) * 1e3:.3g} mV "
                           f"in the last {SETTLE_WINDOW * 1e6:.3g} us, over {SETTLED:.0%} of {run.supply:.4g} V, "
                           f"so the hold is too short for it to settle")
    return run.signals[node][-1]


def levels(run):
    y = settled_level(run, "y")
    figures = {"y_error_pct": 100 * abs(y - run.signals["a"][-1]) / run.supply}
    if run.level == "low":
        figures["p_from_vss_v"] = abs(settled_level(run, "p") - VSS)
    else:
        figures["n_from_vdd_v"] = abs(run.signals["vdd"][-1] - settled_level(run, "n"))

        # Read P where the hold ends, because with MN4 diode-connected it still falls slowly
        figures["p_level_v"] = run.signals["p"][-1] - VSS
    return figures


# Forward bias

def junction_bias(run, junction):
    anode, cathode = run.signals[junction.anode], run.signals[junction.cathode]
    return [high - low for high, low in zip(anode, cathode)]


def worst_junctions(run):
    """The most forward-biased junction of each pocket, during the ramp and after it."""
    found = {}
    for junction in JUNCTIONS:
        bias = junction_bias(run, junction)
        for phase in PHASES:
            points = [(volts, moment) for moment, volts in zip(run.time, bias)
                      if (moment <= run.ramp_end) == (phase == "ramp")]
            volts, moment = max(points, key=lambda point: point[0])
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
    except FaultBenchError:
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


def well_element(run_deck_lines, cell, junction):
    """Parameters of the bench's element that carries a pocket's well junction."""
    model, pocket = WELLS[junction.diode]
    node = f"x{cell}.{pocket}"
    for line in run_deck_lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) >= 2 and positional[-1].lower() == model and positional[0].lower() == node:
            return " ".join(word for word in words[1:] if "=" in word)
    raise MeasureError(f"no {model} element on {node} in the run's deck, so {junction.name} has no size")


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
    return f"the bench's {WELLS[junction.diode][0]} element, {size}"


# Second simulation

def diode_library():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / DIODES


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
    except CharacteriseError as error:
        raise MeasureError(f"the junction current simulation failed: {error}") from None
    return [-waves[f"i(vj{index})"][-1] for index in range(len(points))]


def junction_sizes(cell, junctions, netlist, run_deck):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    try:
        deck_lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{run_deck}: {error.strerror}") from None
    _, body = read_subckt(text, cell)
    sizes = {}
    for junction in junctions:
        if junction.diode in WELLS:
            sizes[junction] = well_element(deck_lines, cell, junction)
        else:
            sizes[junction] = junction_diffusion(body, junction)
    return sizes


# Bench post script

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


def measure_cell(cell, files, folder, supply, temperature):
    """Figures of one driver's two runs, and lines that name each worst junction."""
    figures, notes, points = {}, [], []
    runs = {level: read_run(folder / files[level], supply) for level in LEVELS}
    for level, run in runs.items():
        figures.update({f"{level}_{name}": value for name, value in levels(run).items()})
        for (pocket, phase), worst in worst_junctions(run).items():
            figures[f"{level}_{pocket}_forward_{phase}_v"] = worst.volts
            points.append((level, pocket, phase, worst))
    notes.append(f"start_up: {cell} at {supply:.4g} V and {temperature:.4g} C, VDD reached at "
                 f"{runs['low'].ramp_end * 1e6:.4g} us, held to {runs['low'].time[-1] * 1e6:.4g} us")

    # Run the kit's diodes at each worst point, keeping the voltages if that fails
    try:
        sizes = junction_sizes(cell, {worst.junction for *_, worst in points}, folder / "cells.spice",
                               folder / "run.sp")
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


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        supply = drivers.supply_from(environment)
        temperature = temperature_from(environment)
        if not environment.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(environment["SIGNOFF_DIR"])
        cells = expected_files(folder / "run.sp")
    except MeasureError as error:
        print(f"start_up: error: {error}", file=sys.stderr)
        return 1

    # Measure every driver, so that one failure still shows the others
    failures = 0
    for cell, files in cells.items():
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


if __name__ == "__main__":
    sys.exit(main())
