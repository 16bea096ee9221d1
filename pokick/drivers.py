# Driver bench measurements

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from pokick import charge_sharing, hold_plot, measure, spice
from pokick.measure import MeasureError

# Every other label of a run is measured as a plain buffer
BOOTSTRAPPED = ("bsdrv_4", "bsconv_4", "bsee_4")

BOOSTED_NODES = ("inb", "p", "pp", "n", "nn")
VSS = 0.0

# A run's copy on the second input, which starts high, is labelled CELL_high
HIGH = spice.COPY_SUFFIX
STARTED_NODES = ("p", "pp", "n", "nn")

# Share of the supply that counts as settled, or as having left a rail
SETTLED = 0.01

# The boost is read once Y has settled, and must not deepen over the window before
BOOST_READ = 200e-9
BOOST_WINDOW = 50e-9


@dataclass
class Edges:
    rises: list
    falls: list
    period: float
    high_end: float
    low_end: float

    @property
    def hold_rise(self):
        return self.rises[-1]

    @property
    def hold_fall(self):
        return self.falls[-1]


@dataclass
class Run:
    label: str
    folder: Path
    supply: float
    time: list
    signals: dict
    edges: Edges
    waves: dict
    bootstrapped: bool

    @property
    def cell(self):
        return self.label


# Waveforms

def columns_of(label, bootstrapped=None):
    names = {"a": "v(a)", "y": f"v(y_{label})", "current": f"i(vdd_{label})"}
    if label in BOOTSTRAPPED if bootstrapped is None else bootstrapped:
        names.update({node: f"v(x{label}.{node})" for node in BOOSTED_NODES})
        names.update({"a_high": "v(a_high)", "y_high": f"v(y_{label}{HIGH})"})
        names.update({f"{node}_high": f"v(x{label}{HIGH}.{node})" for node in STARTED_NODES})
    return names


def read_run(path, supply, bootstrapped=None):
    """One label's run, bootstrapped as the label says or as the caller states."""
    path = Path(path)
    label = path.stem.removeprefix("drivers_")
    if not label or label == path.stem:
        raise MeasureError(f"{path}: not a drivers_CELL.txt file")
    columns = measure.read_wrdata(path)
    signals = {}
    bootstrapped = label in BOOTSTRAPPED if bootstrapped is None else bootstrapped
    for key, name in columns_of(label, bootstrapped).items():
        if name not in columns:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(columns)})")
        signals[key] = columns[name]
    time = columns["time"]
    return Run(label, path.parent, supply, time, signals, find_edges(time, signals["a"], supply), columns,
               bootstrapped)


# Input edges

def find_edges(time, a, supply):
    middle = supply / 2
    if a[0] >= middle:
        raise MeasureError(f"A starts at {a[0]:.4g} V, not low")

    # Walk the 50% crossings of A, alternating rise and fall from the low start
    rises, falls = [], []
    direction, moment = "rise", time[0]
    while True:
        try:
            moment = measure.crossing(time, a, middle, direction, moment)
        except MeasureError:
            break
        (rises if direction == "rise" else falls).append(moment)
        direction = "fall" if direction == "rise" else "rise"

    # Check the pattern: periodic cycles, a hold high, then a hold low to the end
    if len(rises) < 3:
        raise MeasureError(f"A rises {len(rises)} times, where two periodic cycles and a hold need three")
    if len(falls) != len(rises):
        raise MeasureError("A ends high, so there is no hold low")
    period = rises[1] - rises[0]
    for earlier, later in zip(rises, rises[1:]):
        if abs(later - earlier - period) > SETTLED * period:
            raise MeasureError(f"A rises at {earlier:.4g} s and {later:.4g} s, not one period "
                               f"of {period:.4g} s apart")

    # Find where A leaves its rail at the end of the hold high
    high_end = measure.crossing(time, a, (1 - SETTLED) * supply, "fall", rises[-1])
    low_end = time[-1]
    for start, end, level in ((rises[-1], high_end, "high"), (falls[-1], low_end, "low")):
        if end - start <= BOOST_READ:
            raise MeasureError(f"the hold {level} lasts {end - start:.4g} s, not over {BOOST_READ:.4g} s")
    return Edges(rises, falls, period, high_end, low_end)


def departure(run, direction, after, input_name="a"):
    """Moment at which an input leaves its rail for the next edge in direction after a time."""
    level = SETTLED * run.supply if direction == "rise" else (1 - SETTLED) * run.supply
    return measure.crossing(run.time, run.signals[input_name], level, direction, after)


# Delay and power

def delays(run):
    edges = run.edges
    figures = {}

    # Take the last periodic rise and fall, each after an opposite edge
    measured = (("rise", edges.falls[-3], VSS), ("fall", edges.rises[-2], run.supply))
    for direction, opposite, rail in measured:
        start = departure(run, direction, opposite)
        try:
            measure.settled(run.time, run.signals["y"], rail, run.supply, start, SETTLED)
        except MeasureError as error:
            raise MeasureError(f"Y has not settled before the last periodic {direction}: {error}") from None
        found = measure.delay(run.time, run.signals["a"], run.signals["y"], run.supply,
                              direction, direction, start)
        figures[f"{direction}_ns"] = found * 1e9
    return figures


# Delay at rcload's capacitor, from a second simulation of the run's own rcload netlist driven
# by Y's waveform, which gives the plate's voltage exactly because the load is linear

PLATE_MODEL = "cap_cmim"
CELLS_FILE = "cells.spice"
RUN_DECK = "run.sp"


def load_of(run_deck, label):
    """The subcircuit of the label's load, from its xload_LABEL line in the run's deck."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{run_deck}: {error.strerror}") from None
    found = [[word for word in line.split() if "=" not in word] for line in lines
             if line.lower().startswith(f"xload_{label} ")]
    if len(found) != 1 or len(found[0]) != 4:
        raise MeasureError(f"{run_deck}: {len(found)} lines xload_{label} Y 0 LOAD, not one")
    return found[0][-1]


def plate_node(netlist, load):
    """Node of the load that lies on the MIM's top plate, as the replica deck names it."""
    try:
        _, ports, body = spice.read_cell(netlist, load)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    # Take the MIM, or the one capacitor of a load written at its stated values
    plates, capacitors = [], []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].upper() == "X" and words[-1].lower() == PLATE_MODEL:
            plates.append(spice.element_nets(line)[0])
        elif words[0][0].upper() == "C":
            capacitors.append(spice.element_nets(line)[0])
    if not plates and len(capacitors) == 1:
        plates = capacitors
    if len(plates) != 1:
        raise MeasureError(f"{netlist}: {len(plates)} {PLATE_MODEL} elements and {len(capacitors)} capacitors "
                           f"in {load}, so its plate is unknown")
    outer = dict(zip((port.lower() for port in ports), ("y", "0")))
    if len(ports) != 2:
        raise MeasureError(f"{netlist}: {load} has ports {' '.join(ports)}, not A and VSS")
    return outer.get(plates[0], f"xload.{plates[0]}")


def plate_deck(header, netlist, load, points, plate, end):
    lines = ["* the load driven by the run's Y"] + header + [f".include {Path(netlist).resolve()}"]
    lines.append("vy y 0 pwl(" + " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points) + ")")
    lines += [f"xload y 0 {load}", f".tran 0.05n {end:.6e}"]
    return "\n".join(lines + spice.control_lines(["v(y)", f"v({plate})"])) + "\n"


def plate_delays(run):
    """Rise and fall delay from A to the capacitor, on the edges that delays() measures."""
    edges = run.edges
    rise_start = departure(run, "rise", edges.falls[-3])
    fall_start = departure(run, "fall", edges.rises[-2])

    # Start the replica where Y has settled low, and end it where A next rises
    start = (edges.falls[-3] + rise_start) / 2
    end = edges.rises[-1]
    points = [(measure_time - start, value) for measure_time, value in zip(run.time, run.signals["y"])
              if start < measure_time < end]
    points = [(0.0, measure.value_at(run.time, run.signals["y"], start))] + points
    netlist = run.folder / CELLS_FILE
    load = load_of(run.folder / RUN_DECK, run.label)
    plate = plate_node(netlist, load)
    header, _ = charge_sharing.deck_parts(run.folder / RUN_DECK, f"x{run.label}")
    try:
        waves = spice.run_ngspice(run.folder / "plate" / run.label,
                                  plate_deck(header, netlist, load, points, plate, end - start))
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    time = [moment + start for moment in waves["time"]]
    values = waves[f"v({plate})"]
    figures = {}
    for direction, moment, rail in (("rise", rise_start, VSS), ("fall", fall_start, run.supply)):
        try:
            measure.settled(time, values, rail, run.supply, moment, SETTLED)
        except MeasureError as error:
            raise MeasureError(f"the capacitor has not settled before the last periodic {direction}: "
                               f"{error}") from None
        source = measure.crossing(run.time, run.signals["a"], run.supply / 2, direction, moment)
        target = measure.crossing(time, values, run.supply / 2, direction, moment)
        figures[f"cap_{direction}_ns"] = (target - source) * 1e9
    return figures


def first_edge(run, input_name, output_name, direction):
    """Delay of the first edge of one input, from the DC state at the opposite level."""
    time, source, target = run.time, run.signals[input_name], run.signals[output_name]
    rail = VSS if direction == "rise" else run.supply
    try:
        measure.settled(time, source, rail, run.supply, time[0], SETTLED)
    except MeasureError as error:
        raise MeasureError(f"{input_name.upper()} does not start on its rail for the first {direction}: "
                           f"{error}") from None
    start = departure(run, direction, time[0], input_name)
    try:
        measure.settled(time, target, rail, run.supply, start, SETTLED)
    except MeasureError as error:
        raise MeasureError(f"{output_name.upper()} has not settled before the first {direction}: {error}") from None
    return measure.delay(time, source, target, run.supply, direction, direction, start) * 1e9


def first_edges(run):
    """The first rise of A and the first fall of the second input, each from the DC state."""
    return {"first_rise_ns": first_edge(run, "a", "y", "rise"),
            "first_fall_ns": first_edge(run, "a_high", "y_high", "fall")}


def power(run, slowest_ns):
    start, end = run.edges.rises[-3], run.edges.rises[-1]
    drawn = [-run.supply * current for current in run.signals["current"]]
    energy = measure.integral(run.time, drawn, start, end)
    cycles = (end - start) / run.edges.period
    average = energy / (end - start)
    return {
        "power_uw": average * 1e6,
        "energy_pj": energy / cycles * 1e12,
        "pdp_fj": average * slowest_ns * 1e-9 * 1e15,
    }


# Boosted nodes

def extremes(time, values, start, end):
    inside = [value for moment, value in zip(time, values) if start < moment < end]
    inside += [measure.value_at(time, values, start), measure.value_at(time, values, end)]
    return min(inside), max(inside)


# Refuse a boost read before Y settles or while the node still deepens. Read a node that
# moves towards its rail, because that is droop for the droop row, and a leaking clamp
# as in Fig. 1(a) moves it by over 1% of VDD in 50 ns.
def settled_boost(run, node, moment, y_rail, towards_rail):
    start = moment - BOOST_WINDOW
    window = f"in the {BOOST_WINDOW * 1e9:.0f} ns before {moment:.4g} s, over {SETTLED:.0%} of {run.supply:.4g} V"

    # Check Y on its rail
    lowest, highest = extremes(run.time, run.signals["y"], start, moment)
    off_rail = max(abs(lowest - y_rail), abs(highest - y_rail))
    if off_rail > SETTLED * run.supply:
        raise MeasureError(f"a boost read before Y settles: Y is {off_rail * 1e3:.3g} mV off its rail {window}")

    # Check the node's move away from its rail
    values = run.signals[node]
    lowest, highest = extremes(run.time, values, start, moment)
    begin = measure.value_at(run.time, values, start)
    deepened = begin - lowest if towards_rail > 0 else highest - begin
    if deepened > SETTLED * run.supply:
        raise MeasureError(f"a boost that still deepens: {node.upper()} moves {deepened * 1e3:.3g} mV away from "
                           f"its rail {window}")
    return measure.value_at(run.time, values, moment)


def boost(run):
    edges = run.edges
    below = settled_boost(run, "pp", edges.hold_rise + BOOST_READ, run.supply, 1)
    above = settled_boost(run, "nn", edges.hold_fall + BOOST_READ, VSS, -1)
    return {"boost_neg_mv": (VSS - below) * 1e3, "boost_pos_mv": (above - run.supply) * 1e3}


def droop(run):
    edges = run.edges
    windows = {
        "p": (edges.hold_rise + BOOST_READ, edges.high_end, 1),
        "pp": (edges.hold_rise + BOOST_READ, edges.high_end, 1),
        "n": (edges.hold_fall + BOOST_READ, edges.low_end, -1),
        "nn": (edges.hold_fall + BOOST_READ, edges.low_end, -1),
    }
    figures = {}
    for node, (start, end, towards_rail) in windows.items():
        values = run.signals[node]
        change = measure.value_at(run.time, values, end) - measure.value_at(run.time, values, start)
        figures[f"droop_{node}_mv_per_us"] = towards_rail * change / (end - start) * 1e-3
    figures["droop_mv_per_us"] = max(figures.values())
    return figures


def held_levels(run):
    """Depth of P below VSS and of N above VDD where each hold ends."""
    edges = run.edges
    p = measure.value_at(run.time, run.signals["p"], edges.high_end)
    n = measure.value_at(run.time, run.signals["n"], edges.low_end)
    return {"held_p_mv": (VSS - p) * 1e3, "held_n_mv": (n - run.supply) * 1e3}


def forward_bias(run):
    p_pocket = n_pocket = -float("inf")

    # Take the worst junction of each pocket at every time point of both copies, because
    # the copy on the second input falls from the DC state, where P starts above VSS
    for suffix in ("", HIGH):
        p, pp, n, nn = (run.signals[f"{node}{suffix}"] for node in ("p", "pp", "n", "nn"))
        p_pocket = max(p_pocket, max(max(p_value - VSS, p_value - pp_value) for p_value, pp_value in zip(p, pp)))
        n_pocket = max(n_pocket, max(max(run.supply - n_value, nn_value - n_value) for n_value, nn_value in zip(n, nn)))
    return {"forward_p_v": p_pocket, "forward_n_v": n_pocket, "forward_bias_v": max(p_pocket, n_pocket)}


def junctions(run, suffix, start, end):
    """The worst forward bias of each pocket of one copy from start to end."""
    inside = [index for index, moment in enumerate(run.time) if start <= moment <= end]
    if not inside:
        raise MeasureError(f"no time point from {start:.4g} s to {end:.4g} s")
    p, pp, n, nn = (run.signals[f"{node}{suffix}"] for node in ("p", "pp", "n", "nn"))
    return (max(max(p[index] - VSS, p[index] - pp[index]) for index in inside),
            max(max(run.supply - n[index], nn[index] - n[index]) for index in inside))


def forward_phases(run):
    """Each pocket's forward bias in the DC state, on the first edges from it, and on the settled edges."""
    second_rise = run.edges.rises[1]
    end = run.time[-1]
    phases = {
        "dc": [junctions(run, suffix, 0, 0) for suffix in ("", HIGH)],
        "first": [junctions(run, "", 0, second_rise), junctions(run, HIGH, 0, end)],
        "settled": [junctions(run, "", second_rise, end)],
    }
    figures = {}
    for phase, found in phases.items():
        figures[f"forward_{phase}_p_v"] = max(p_pocket for p_pocket, _ in found)
        figures[f"forward_{phase}_n_v"] = max(n_pocket for _, n_pocket in found)
    return figures


def peaks(run):
    highest = max(max(run.signals["n"]), max(run.signals["nn"]))
    lowest = min(min(run.signals["p"]), min(run.signals["pp"]))
    return {"nn_peak_v": highest - VSS, "pp_peak_v": run.supply - lowest}


# The DC state holds no boost, so a boosted node beyond a rail at the start is the false
# operating point of design review finding S1, and every first edge after it is wrong
def start_point(run):
    figures = {}
    for level, suffix in (("low", ""), ("high", "_high")):
        for node in STARTED_NODES:
            value = run.signals[f"{node}{suffix}"][0]
            if not -SETTLED * run.supply <= value <= (1 + SETTLED) * run.supply:
                raise MeasureError(f"{node.upper()} starts at {value:.4g} V with A {level}, beyond the rails by over "
                                   f"{SETTLED:.0%} of {run.supply:.4g} V: a false operating point")
        figures.update({f"start_{level}_{node}_v": run.signals[f"{node}{suffix}"][0] for node in ("p", "pp")})
    return figures


def boost_ratios(run):
    return {"p_k": charge_sharing.boost_ratio("p", run.waves, run.supply, run.edges.hold_rise, run.label),
            "n_k": charge_sharing.boost_ratio("n", run.waves, run.supply, run.edges.hold_fall, run.label)}


# Measurements of the bootstrapped drivers

# Each takes one driver's run and returns its figures without the cell prefix
BOOTSTRAPPED_MEASUREMENTS = [start_point, first_edges, boost, droop, held_levels, forward_bias, forward_phases, peaks,
                             boost_ratios]


# Second simulation of the bootstrapped drivers

def charge_sharing_figures(run):
    figures = charge_sharing.figures(run.cell, run.waves, run.supply, run.edges.hold_rise, run.edges.hold_fall,
                                     run.folder / "cells.spice", run.folder / "run.sp", run.folder / "charge_sharing",
                                     label=run.label)
    return {name.removeprefix(f"{run.label}_"): value for name, value in figures.items()}


def unclamped_figures(run):
    """bsconv_4's charge-sharing figures on a second simulation without its clamps MN4 and MP4."""
    if run.cell not in charge_sharing.UNCLAMPED:
        return {}
    figures = charge_sharing.unclamped(run.cell, run.supply, run.folder / CELLS_FILE, run.folder / RUN_DECK,
                                       run.folder / "unclamped")
    return {name.removeprefix(f"{run.label}_"): value for name, value in figures.items()}


SECOND_SIMULATIONS = [plate_delays, charge_sharing_figures, unclamped_figures]
PLAIN_SECOND_SIMULATIONS = [plate_delays]


# Held level of Fig. 2 against Fig. 1(a)

HELD = ("bsdrv_4", "bsconv_4")
HELD_FLOOR_MV = 1.0


def held_ratios(measured):
    """bsdrv_4's held depth of P and of N over bsconv_4's, where the run measured both."""
    held, against = (measured.get(cell) for cell in HELD)
    if held is None or against is None:
        return {}
    ratios = {}
    for side in ("p", "n"):
        name = f"held_{side}_mv"
        if against[name] < HELD_FLOOR_MV:
            raise MeasureError(f"{HELD[1]} holds {side.upper()} {against[name]:.4g} mV beyond its rail, under "
                               f"{HELD_FLOOR_MV:g} mV, so no ratio of the held levels can be taken")
        ratios[f"{HELD[0]}_held_{side}_ratio"] = held[name] / against[name]
    return ratios


HOLD_PLOT = "hold.svg"


class PartialMeasure(MeasureError):
    """A second simulation failed after the first run's figures were measured."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def measure_run(run):
    figures = delays(run)
    figures.update(power(run, max(figures["rise_ns"], figures["fall_ns"])))
    measurements = BOOTSTRAPPED_MEASUREMENTS + SECOND_SIMULATIONS if run.bootstrapped else PLAIN_SECOND_SIMULATIONS
    failed = []
    for measurement in measurements:
        try:
            added = measurement(run)
        except MeasureError as error:
            if measurement not in SECOND_SIMULATIONS:
                raise

            # Keep the other figures, so that a broken boost path still prints its k
            failed.append(f"{measurement.__name__}: {error}")
            continue
        if repeated := set(added) & set(figures):
            raise MeasureError(f"{measurement.__name__} prints {', '.join(sorted(repeated))} a second time")
        figures.update(added)
    if failed:
        raise PartialMeasure("; ".join(failed), figures)
    return figures


# Bench post script

def setting(environment, name):
    """A number that signoff passes to a post script in the environment."""
    text = environment.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None


def supply_from(environment):
    supply = setting(environment, "SIGNOFF_VDD")
    if not supply > 0 or supply == float("inf"):
        raise MeasureError(f"SIGNOFF_VDD of {supply} V is not a supply")
    return supply


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        supply = supply_from(environment)
        if not environment.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(environment["SIGNOFF_DIR"])
        paths = sorted(folder.glob("drivers_*.txt"))
        if not paths:
            raise MeasureError(f"{folder}: no drivers_CELL.txt waveform file")
    except MeasureError as error:
        print(f"drivers: error: {error}", file=sys.stderr)
        return 1

    # Measure every driver, so that one failure still shows the others
    failures, measured, runs = 0, {}, []
    for path in paths:
        try:
            run = read_run(path, supply)
            runs.append(run)
            figures = measure_run(run)
        except PartialMeasure as error:
            print(f"drivers: error: {path.name}: {error}; the first run's figures follow", file=sys.stderr)
            failures += 1
            figures = error.figures
        except MeasureError as error:
            print(f"drivers: error: {path.name}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"drivers: {run.label} at {supply:.4g} V, {len(run.time)} points, period "
              f"{run.edges.period * 1e9:.4g} ns, hold from {run.edges.hold_rise * 1e9:.4g} ns")
        for name, value in figures.items():
            print(f"{run.label}_{name} = {value:.6g}")
        measured[run.label] = figures

    # Compare the held levels of the two drivers that differ only in MN4's and MP4's gates
    try:
        ratios = held_ratios(measured)
    except MeasureError as error:
        print(f"drivers: error: {error}", file=sys.stderr)
        return 1
    for name, value in ratios.items():
        print(f"{name} = {value:.6g}")

    # Plot the boosted nodes over the holds
    source = (f"the driver bench at {environment.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
              f"{supply:.4g} V and {environment.get('SIGNOFF_TEMP', '?')} C")
    try:
        (folder / HOLD_PLOT).write_text(hold_plot.svg([run for run in runs if run.bootstrapped], source))
    except hold_plot.PlotError as error:
        print(f"drivers: error: the hold plot: {error}", file=sys.stderr)
        return 1
    print(f"drivers: wrote {folder / HOLD_PLOT}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
