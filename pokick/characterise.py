# Cell characterisation in ngspice

import argparse
import concurrent.futures
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from pokick import config, lef, liberty, measure, spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_PORTS = ("VDD", "VSS")

# Suffix of the loads' copies that start with the input low, and of the edges from the DC state
FROM_LOW = "_low"
FROM_DC = "_from_dc"


class CharacteriseError(Exception):
    pass


# Configuration

def read_corners(config_path):
    """Corners of a signoff configuration and its includes, merged by name."""
    corners = {}
    try:
        entries = config.tables(config_path, "corner")
    except config.ConfigError as error:
        raise CharacteriseError(str(error)) from None
    for corner in entries:
        corners.setdefault(corner["name"], {}).update(corner)
    if not corners:
        raise CharacteriseError(f"{config_path}: no [[corner]]")
    for name, corner in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in corner]
        if missing:
            raise CharacteriseError(f"corner {name} has no {', '.join(missing)}")
    return corners


def read_cells(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    grid = data.get("grid", {})
    for key in ("slews_ns", "settle_ns"):
        if key not in grid:
            raise CharacteriseError(f"{path}: [grid] has no {key}")
    if sorted(grid["slews_ns"]) != grid["slews_ns"] or grid["slews_ns"][0] <= 0:
        raise CharacteriseError(f"{path}: slews_ns must be positive and rising")
    cells = data.get("cell", {})
    for name, cell in cells.items():
        if "physical" in cell:
            if cell["physical"] not in ("tap", "fill"):
                raise CharacteriseError(f"{path}: {name}: physical is tap or fill, not {cell['physical']!r}")
            continue
        for key in ("function", "loads_pf", "footprint"):
            if key not in cell:
                raise CharacteriseError(f"{path}: {name} has no {key}")
        loads = cell["loads_pf"]
        if sorted(loads) != loads or loads[0] <= 0:
            raise CharacteriseError(f"{path}: {name}: loads_pf must be positive and rising")
        if "nodeset" in cell:
            check_nodeset(path, name, cell["nodeset"])
    return grid, cells


def check_nodeset(path, name, nodeset):
    if sorted(nodeset) != ["high", "low"]:
        raise CharacteriseError(f"{path}: {name}: nodeset needs a low and a high table, not {sorted(nodeset)}")
    for level, nodes in nodeset.items():
        for net, share in nodes.items():
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", net):
                raise CharacteriseError(f"{path}: {name}: nodeset {level}: {net!r} is no inner net name")
            if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
                raise CharacteriseError(f"{path}: {name}: nodeset {level}: {net} must be a share of VDD "
                                        f"from 0 to 1, not {share!r}")


# Netlists

def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    devices = [line for line in text.splitlines() if line[:1].upper() in ("X", "M")]
    return match.group(1).split(), len(devices)


# Logic functions

def evaluate(function, values):
    """Value of a Liberty function such as '!(A & B) | C' for pin values 0 and 1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!&|^()]|\S", function)
    python = []
    for token in tokens:
        if token in values:
            python.append(str(values[token]))
        elif token in ("0", "1", "(", ")"):
            python.append(token)
        elif token in ("&", "|", "^"):
            python.append(f" {token} ")
        elif token == "!":
            python.append(" 1 ^ ")
        else:
            raise CharacteriseError(f"function {function!r}: unknown term {token!r}")
    try:
        return eval("".join(python), {"__builtins__": {}}) & 1
    except SyntaxError:
        raise CharacteriseError(f"function {function!r} is not well formed") from None


def sense(function, pin):
    low, high = evaluate(function, {pin: 0}), evaluate(function, {pin: 1})
    if low == high:
        raise CharacteriseError(f"function {function!r} does not depend on {pin}")
    return "positive_unate" if high else "negative_unate"


# Decks

def model_lines(corner):
    lines = [f".lib cornerMOShv.lib mos_{corner['process']}"]
    if "res" in corner:
        lines.append(f".lib cornerRES.lib res_{corner['res']}")
    if "cap" in corner:
        lines.append(f".lib cornerCAP.lib cap_{corner['cap']}")
    lines.append(f".temp {corner['temp']}")
    return lines


def instance(index, cell, ports, nets):
    return f"x{index} " + " ".join(nets[port] for port in ports) + f" {cell}"


def edges(slew_ns, settle_ns):
    """Times in ns of the input's first fall, its measured rise and fall, and the end of the run."""
    ramp = slew_ns / 0.6
    first = 0.2
    rise = first + ramp + settle_ns
    fall = rise + ramp + settle_ns
    return ramp, first, rise, fall, fall + ramp + settle_ns


def windows(slew_ns, settle_ns, first_edges=False):
    """Each measured input edge as the suffix of its copy, its direction, its window in ns and its start state.

    Without first_edges, one copy starts high and falls once, so that its rise and
    fall each follow an opposite edge. With them, the copy that starts high gives
    its first fall, from the DC state, and the rise after it, and a second copy
    that starts low gives its first rise and the fall after it.
    """
    _, first, rise, fall, stop = edges(slew_ns, settle_ns)
    if not first_edges:
        return [("", "rise", rise, fall, False), ("", "fall", fall, stop, False)]
    return [("", "fall", first, rise, True), ("", "rise", rise, fall, False),
            (FROM_LOW, "rise", first, rise, True), (FROM_LOW, "fall", rise, fall, False)]


def timing_deck(cell, corner, netlist, ports, pin, output, slew_ns, loads_pf, settle_ns, nodeset=None):
    vdd = corner["vdd"]
    ramp, first, rise, fall, stop = edges(slew_ns, settle_ns)
    lines = [f"* {cell} at {corner['name']}, input slew {slew_ns} ns", ""]
    lines += model_lines(corner)
    lines += [f".include {netlist}", ""]

    # Start the input high and let it fall once first, so that each measured
    # edge follows an opposite edge, as a boosted driver's delay needs. A cell
    # with a nodeset table has a second copy of each load that starts low, and
    # each copy stops after its second edge.
    waveforms = {"": f"pwl(0 {vdd} {first}n {vdd} {first + ramp:.6g}n 0 {rise:.6g}n 0 {rise + ramp:.6g}n {vdd}"}
    if nodeset:
        waveforms[FROM_LOW] = f"pwl(0 0 {first}n 0 {first + ramp:.6g}n {vdd} {rise:.6g}n {vdd} {rise + ramp:.6g}n 0)"
        waveforms[""] += ")"
    else:
        waveforms[""] += f" {fall:.6g}n {vdd} {fall + ramp:.6g}n 0)"
    vectors = []
    for copy, waveform in waveforms.items():
        level = "low" if copy == FROM_LOW else "high"
        for index, load in enumerate(loads_pf):
            name = f"{index}{copy}"
            nets = {port: "0" for port in ports}
            nets.update({pin: f"a{name}", output: f"y{name}", "VDD": f"vdd{name}", "VSS": "0"})
            lines += [
                f"vin{name} a{name} 0 {waveform}",
                f"vdd{name} vdd{name} 0 {vdd}",
                instance(name, cell, ports, nets),
                f"cload{name} y{name} 0 {load}p",
            ]
            lines += spice.nodeset_line(name, (nodeset or {}).get(level), vdd)
            vectors += [f"v(a{name})", f"v(y{name})", f"i(vin{name})", f"i(vdd{name})"]

    # Tighten the error control rather than the step, so that the flat settling
    # stretches cost few points. Slews then agree with a 1 ps fixed step within 0.5 ps.
    end = max(window[3] for window in windows(slew_ns, settle_ns, bool(nodeset)))
    lines += [
        "",
        ".option reltol=1e-4 trtol=1",
        f".tran 1p {end + 0.5:.6g}n 0 50p",
    ]
    lines += spice.control_lines(vectors)
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, ports, pin, output, nodeset=None):
    vdd = corner["vdd"]
    lines = [f"* {cell} leakage at {corner['name']}", ""]
    lines += model_lines(corner)
    lines += [f".include {netlist}", ""]
    vectors = []
    for index, level in enumerate((0, vdd)):
        nets = {port: "0" for port in ports}
        nets.update({pin: f"a{index}", output: f"y{index}", "VDD": f"vdd{index}", "VSS": "0"})
        lines += [
            f"vin{index} a{index} 0 {level}",
            f"vdd{index} vdd{index} 0 {vdd}",
            instance(index, cell, ports, nets),
        ]
        lines += spice.nodeset_line(index, (nodeset or {}).get("high" if level else "low"), vdd)
        vectors += [f"i(vin{index})", f"i(vdd{index})", f"v(y{index})"]
    lines += ["", ".tran 1p 10p"]
    lines += spice.control_lines(vectors)
    return "\n".join(lines) + "\n"


# Runs

def measure_timing(waves, corner, slew_ns, loads_pf, settle_ns, arc_sense, first_edges=False):
    """Delay, slew, energy and input charge for each load, keyed by the output's edge.

    With first_edges, each load also gives the delay and slew of both input edges
    from the DC state, keyed by the output's edge and FROM_DC.
    """
    vdd = corner["vdd"]
    time_s = waves["time"]
    scale = 1e-9
    results = []
    for index, load in enumerate(loads_pf):
        entry = {}
        for copy, input_edge, start, end, from_dc in windows(slew_ns, settle_ns, first_edges):
            name = f"{index}{copy}"
            names = [f"v(a{name})", f"v(y{name})", f"i(vin{name})", f"i(vdd{name})"]
            if missing := [vector for vector in names if vector not in waves]:
                raise measure.MeasureError(f"no {' or '.join(missing)} for the {input_edge} from {start:.6g} ns")
            source, target, input_current, supply_current = (waves[vector] for vector in names)

            output_edge = input_edge if arc_sense == "positive_unate" else ("fall" if input_edge == "rise" else "rise")
            before = 0.0 if input_edge == "rise" else vdd
            start_s, end_s = start * scale, end * scale
            measure.settled(time_s, target, vdd if output_edge == "fall" else 0.0, vdd, start_s)
            measure.settled(time_s, target, 0.0 if output_edge == "fall" else vdd, vdd, end_s)
            measure.settled(time_s, source, before, vdd, start_s)

            delay = measure.delay(time_s, source, target, vdd, input_edge, output_edge, start_s)
            slew = measure.transition(time_s, target, vdd, output_edge, start_s)
            if from_dc:
                entry[f"{output_edge}{FROM_DC}"] = {"delay_ns": delay / scale, "slew_ns": slew / scale}
                continue

            # Subtract the load's C V^2 on a rising output, and leave leakage to the caller
            drawn = -measure.integral(time_s, supply_current, start_s, end_s)
            energy = vdd * drawn - (load * 1e-12 * vdd * vdd if output_edge == "rise" else 0.0)

            charge = measure.integral(time_s, input_current, start_s, end_s)
            capacitance = (-charge if input_edge == "rise" else charge) / vdd

            entry[output_edge] = {"delay_ns": delay / scale, "slew_ns": slew / scale, "energy_pj": energy * 1e12,
                                  "window_ns": end - start, "input_after": input_edge}
            entry[f"input_{input_edge}_pf"] = capacitance * 1e12
        results.append(entry)
    return results


def measure_leakage(waves, corner):
    vdd = corner["vdd"]
    states = []
    for index, level in enumerate((0, 1)):
        output = waves[f"v(y{index})"][0]
        if min(abs(output), abs(output - vdd)) > 0.01 * vdd:
            raise measure.MeasureError(f"output at {output:.4g} V is at neither rail with the input at {level}")
        states.append(-waves[f"i(vdd{index})"][0] * vdd * 1e12)
    return states


# Jobs

def timing_job(job):
    deck = timing_deck(job["cell"], job["corner"], job["netlist"], job["ports"], job["pin"], job["output"],
                       job["slew_ns"], job["loads_pf"], job["settle_ns"], job.get("nodeset"))
    waves = spice.run_ngspice(job["folder"], deck)
    try:
        return measure_timing(waves, job["corner"], job["slew_ns"], job["loads_pf"], job["settle_ns"], job["sense"],
                              first_edges=bool(job.get("nodeset")))
    except measure.MeasureError as error:
        raise CharacteriseError(f"{job['folder']}: {error}") from None


def leakage_job(job):
    deck = leakage_deck(job["cell"], job["corner"], job["netlist"], job["ports"], job["pin"], job["output"],
                        job.get("nodeset"))
    waves = spice.run_ngspice(job["folder"], deck)
    try:
        return measure_leakage(waves, job["corner"])
    except measure.MeasureError as error:
        raise CharacteriseError(f"{job['folder']}: {error}") from None


def run_job(job):
    return timing_job(job) if job["kind"] == "timing" else leakage_job(job)


# Library

def plan(cells, grid, corners, netlists, work):
    jobs = []
    for corner in corners.values():
        for name, cell in cells.items():
            if "physical" in cell:
                continue
            netlist = Path(netlists) / f"{name}.spice"
            ports, _ = subckt_ports(netlist, name)
            inputs = [port for port in ports if port not in SUPPLY_PORTS and port not in cell["function"]]
            if len(inputs) != 1 or len(cell["function"]) != 1:
                raise CharacteriseError(f"{name}: only cells with one input and one output are characterised")
            output, function = next(iter(cell["function"].items()))
            pin = inputs[0]
            common = {"cell": name, "corner": corner, "netlist": str(netlist.resolve()), "ports": ports,
                      "pin": pin, "output": output, "nodeset": cell.get("nodeset")}
            folder = Path(work) / corner["name"] / name
            jobs.append(dict(common, kind="leakage", folder=str(folder / "leakage")))
            for index, slew in enumerate(grid["slews_ns"]):
                jobs.append(dict(common, kind="timing", folder=str(folder / f"slew{index}"), slew_ns=slew,
                                 slew_index=index, loads_pf=cell["loads_pf"], settle_ns=grid["settle_ns"],
                                 sense=sense(function, pin)))
    return jobs


def slower(after_opposite, from_dc):
    """The larger of a table point's two start states."""
    return max(after_opposite, from_dc)


def assemble(cells, grid, corner, gds, netlists, results):
    library_cells = []
    for name, cell in cells.items():
        layout, top = lef.read_cell(str(Path(gds) / f"{name}.gds"))
        box = lef.outline(name, layout, top)
        entry = {"name": name, "area": round(box.width() * box.height() * layout.dbu ** 2, 6)}
        if "physical" in cell:
            _, devices = subckt_ports(Path(netlists) / f"{name}.spice", name)
            if devices:
                raise CharacteriseError(f"{name}: a physical cell whose netlist holds {devices} devices")
            entry["physical"] = cell["physical"]
            library_cells.append(entry)
            continue

        output, function = next(iter(cell["function"].items()))
        timing = [(job, result) for job, result in results
                  if job["kind"] == "timing" and job["cell"] == name and job["corner"]["name"] == corner["name"]]
        timing.sort(key=lambda pair: pair[0]["slew_index"])
        rows = [result for _, result in timing]
        leakage = next(result for job, result in results
                       if job["kind"] == "leakage" and job["cell"] == name and job["corner"]["name"] == corner["name"])
        pin = next(job["pin"] for job, _ in results if job["cell"] == name)

        # Take a bootstrapped cell's slower state at each point, after an opposite edge or from
        # the DC state, where a long hold has let the boosted node decay (design review, finding D4)
        def table(edge, key):
            if "nodeset" not in cell:
                return [[point[edge][key] for point in row] for row in rows]
            values = []
            for row in rows:
                if any(f"{edge}{FROM_DC}" not in point for point in row):
                    raise CharacteriseError(f"{name} at {corner['name']}: no {edge} from the DC state")
                values.append([slower(point[edge][key], point[f"{edge}{FROM_DC}"][key]) for point in row])
            return values

        # Keep the energy of the edge after an opposite edge, which is what a switching circuit
        # draws; signoff's energy item starts from the DC state and stands in signoff/pending as
        # boot15:arcs:bsdrv_4/*/energy/Y, and make cycle-energy holds this value to the driver bench.
        # Subtract the leakage of the state that each edge leaves, over its window.
        # The settled supply current of a transient run rings around zero with the
        # trapezoidal rule, so it is taken from the DC runs instead.
        def energy(edge):
            values = []
            for row in rows:
                values.append([])
                for point in row:
                    state = 1 if point[edge]["input_after"] == "rise" else 0
                    values[-1].append(point[edge]["energy_pj"] - leakage[state] * point[edge]["window_ns"] * 1e-9)
            return values

        def capacitances(edge):
            return [point[f"input_{edge}_pf"] for row in rows for point in row]

        # Take the pin capacitance at the middle of the grid, with the whole grid's range
        middle = rows[len(rows) // 2][len(cell["loads_pf"]) // 2]
        entry.update({
            "footprint": cell["footprint"],
            "input": {"name": pin, "rise_pf": middle["input_rise_pf"], "fall_pf": middle["input_fall_pf"],
                      "rise_range": (min(capacitances("rise")), max(capacitances("rise"))),
                      "fall_range": (min(capacitances("fall")), max(capacitances("fall")))},
            "output": {"name": output, "function": function, "sense": sense(function, pin)},
            "slews": grid["slews_ns"], "loads": cell["loads_pf"],
            "tables": {"cell_rise": table("rise", "delay_ns"), "cell_fall": table("fall", "delay_ns"),
                       "rise_transition": table("rise", "slew_ns"), "fall_transition": table("fall", "slew_ns"),
                       "rise_power": energy("rise"), "fall_power": energy("fall")},
            "leakage": [(f"!{pin}", leakage[0]), (pin, leakage[1])],
        })
        library_cells.append(entry)
    return library_cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.characterise")
    parser.add_argument("config", help="signoff configuration, for its corners")
    parser.add_argument("--cells", default="cells/hv33.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--work", help="run folder, build/characterise/LIBRARY unless given")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    began = time.monotonic()
    library = Path(arguments.config).stem
    arguments.work = arguments.work or f"build/characterise/{library}"
    try:
        corners = read_corners(arguments.config)
        grid, cells = read_cells(arguments.cells)
        jobs = plan(cells, grid, corners, arguments.netlists, arguments.work)
        print(f"characterise: {len(jobs)} ngspice runs on {arguments.jobs} workers", flush=True)
        results = []
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {pool.submit(run_job, job): job for job in jobs}
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                job = futures[future]
                results.append((job, future.result()))
                where = Path(job["folder"]).relative_to(arguments.work)
                print(f"characterise: {done}/{len(jobs)} {where}", flush=True)
        results.sort(key=lambda pair: (pair[0]["folder"]))
        for corner in corners.values():
            library_cells = assemble(cells, grid, corner, arguments.gds, arguments.netlists,
                                     [(job, result) for job, result in results])
            path = Path(arguments.out) / f"{library}_{corner['name']}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.write(f"{library}_{corner['name']}", corner, library_cells,
                                          f"python3 -m pokick.characterise {arguments.config}"))
            print(f"characterise: wrote {path}")
    except (CharacteriseError, measure.MeasureError, spice.SpiceError, lef.LefError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {len(jobs)} runs took {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
