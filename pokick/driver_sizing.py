# Sizing sweep of the bootstrapped drivers

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pokick import baselines, drivers, spice
from pokick.measure import MeasureError
from pokick.spice import SpiceError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = "bsdrv_4"
CELLS = drivers.BOOTSTRAPPED
BENCH = ROOT / "benches/drivers.sp"

# The sweep adds the pocket junctions to bsdrv_4, whose bench runs on its own netlist with
# CJP and CJN and so carries none. The schematic drivers carry the kit's elements in the bench.
ADDED_JUNCTIONS = ("bsdrv_4",)
JUNCTION = re.compile(r"\b(isolbox|ddnwpsub|dpwdnw)\b", re.I)

# rcload at its stated values, because the schematic alone has no wire resistance
STATED_LOAD = """.subckt rcload A VSS
rwire A far 1k
cplate far VSS 1p
.ends
"""

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.5, "temp": 25, "passives": "typ"},
    "ss": {"process": "ss", "vdd": 1.35, "temp": 125, "passives": "wcs"},
    "ff": {"process": "ff", "vdd": 1.65, "temp": -40, "passives": "bcs"},
}

# Each variant changes device sizes of the committed schematic, as DEVICE.w, DEVICE.l or
# DEVICE.ng, with w and l in um. The capacitors keep the widths that the pockets leave
# them, and only grow longer.
VARIANTS = {
    "bsdrv_4": {
        "C_P 3.32 x 4.0": {"MCP.l": 4.0},
        "C_P 3.32 x 5.5": {"MCP.l": 5.5},
        "C_P 3.32 x 6.5": {"MCP.l": 6.5},
        "C_P 3.32 x 7.8, C_N 2.22 x 10.4 (chosen)": {},
        "C_P 3.32 x 9.0": {"MCP.l": 9.0},
        "C_N 2.22 x 4.6": {"MCN.l": 4.6},
        "C_N 2.22 x 6.1": {"MCN.l": 6.1},
        "C_N 2.22 x 7.66 (first drawn)": {"MCN.l": 7.66},
        "C_N 2.22 x 9.2": {"MCN.l": 9.2},
        "MN4 and MP2 at 1 um": {"MN4.w": 1.0, "MP2.w": 1.0},
        "MP4 at 1 um": {"MP4.w": 1.0},
    },
    "bsconv_4": {
        "bsdrv_4's sizes (kept)": {},
        "A: inverter 4x slower": {"MN0.w": 0.3, "MN0.l": 0.8, "MP0.w": 0.5},
        "B: MN4 and MP4 4x wider": {"MN4.w": 8.0, "MN4.ng": 4, "MP4.w": 8.0, "MP4.ng": 4},
        "C: A and B together": {"MN0.w": 0.3, "MN0.l": 0.8, "MP0.w": 0.5,
                                "MN4.w": 8.0, "MN4.ng": 4, "MP4.w": 8.0, "MP4.ng": 4},
    },
    "bsee_4": {
        "MN5, MP5, MP6, MN6 at 0.3 um (chosen)": {},
        "first sizes": {"MN5.w": 2.0, "MP5.w": 2.0, "MP6.w": 2.0, "MN6.w": 1.0},
        "MN5 at 2.0 um": {"MN5.w": 2.0},
        "MP5 at 2.0 um": {"MP5.w": 2.0},
        "MP6 at 2.0 um": {"MP6.w": 2.0},
        "MN6 at 1.0 um": {"MN6.w": 1.0},
        "all four at 0.5 um": {"MN5.w": 0.5, "MP5.w": 0.5, "MP6.w": 0.5, "MN6.w": 0.5},
    },
}

# Temperatures at which each corner also runs. bsconv_4's forward bias is worst at -40 C,
# and bsee_4's peak rows are judged at -40 C and 125 C.
TEMPERATURES = {"bsdrv_4": [], "bsconv_4": [-40, 125], "bsee_4": [-40, 125]}

# Drawn pockets round the capacitors: the isolbox's outside and the N pocket's NWell.
# The heights are the row's, and the lengths add what each pocket holds beside its
# capacitor, as cells/bsdrv_4/bsdrv_4.rb draws it.
P_POCKET_WIDTH = 6.66
P_POCKET_BESIDE = 6.49
N_POCKET_WIDTH = 3.46
N_POCKET_BESIDE = 4.85

# Each transistor finger in a pocket takes its gate length and one contact column with its
# two gate spacings along the pocket, by the baselines' finger-column rule, and is at most
# 2 um wide, the finger that the pockets hold beside their ties and gate contacts.
FINGER_SPACE = (baselines.CONTACT_COLUMN_NM + 2 * baselines.GATE_TO_COLUMN_NM) / 1000
FINGER_WIDTH = 2.0

FIGURES = ["rise_ns", "fall_ns", "boost_neg_mv", "boost_pos_mv", "p_k", "n_k", "forward_p_v", "forward_n_v",
           "droop_mv_per_us", "nn_peak_v", "pp_peak_v"]

# The comparison drivers also print their first edges. bsconv_4 prints its forward bias in the
# DC state, on the first edges from it and on the settled edges, and bsee_4 its charge-sharing ratios.
EXTRA_FIGURES = {
    "bsdrv_4": [],
    "bsconv_4": ["first_rise_ns", "first_fall_ns", "forward_dc_p_v", "forward_dc_n_v", "forward_first_p_v",
                 "forward_first_n_v", "forward_settled_p_v", "forward_settled_n_v"],
    "bsee_4": ["first_rise_ns", "first_fall_ns", "p_step_ratio", "n_step_ratio", "p_level_ratio", "n_level_ratio"],
}


class SizingError(Exception):
    pass


# Schematic devices

def transistors(text):
    """Each device line of a CDL schematic by name, with its four nets and its sizes in um."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1].upper() != "M":
            continue
        if len(words) < 6:
            raise SizingError(f"a device line without four nets and a model: {line!r}")
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                if key in ("w", "l"):
                    sizes[key] = float(value.removesuffix("u"))
                elif key == "ng":
                    sizes[key] = int(value)
            except ValueError:
                raise SizingError(f"{words[0]}: {word} is not a size") from None
        if "w" not in sizes or "l" not in sizes:
            raise SizingError(f"{words[0]} has no w or l")
        sizes.setdefault("ng", 1)
        found[words[0]] = {"nets": [net.lower() for net in words[1:5]], **sizes}
    return found


def pocket_of(device):
    """The pocket that holds a device, from its body net, or None for the row's bands."""
    body = device["nets"][3]
    return body if body in ("p", "n") else None


def is_capacitor(device):
    drain, gate, source, body = device["nets"]
    return gate == "inb" and drain == source == body


def pocket_extent(text):
    """Length that the devices of each pocket take along it, counted as the layout draws their fingers."""
    extent = {"p": 0.0, "n": 0.0}
    for device in transistors(text).values():
        pocket = pocket_of(device)
        if pocket:
            extent[pocket] += device["ng"] * (device["l"] + FINGER_SPACE)
    return extent


def sized(text, changes, reference=None):
    """The schematic with some device sizes changed, and the pocket lengths that follow.

    The pockets grow or shrink from the reference lengths by as much as their devices do.
    Without reference lengths the pockets are bsdrv_4's, from the capacitor lengths.
    """
    lines = text.splitlines()
    for key, value in changes.items():
        device, _, parameter = key.partition(".")
        if parameter not in ("w", "l", "ng"):
            raise SizingError(f"{key}: a variant changes w, l or ng, not {parameter!r}")
        pattern = re.compile(rf"^({device} .*\b{parameter}=)([0-9.]+)(u?)", re.M)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise SizingError(f"{key}: {len(hits)} devices match")
        written = f"{value:d}" if parameter == "ng" else f"{value:g}"
        lines[hits[0]] = pattern.sub(rf"\g<1>{written}\g<3>", lines[hits[0]])
    result = "\n".join(lines) + "\n"

    # Check that each pocket transistor fits the pocket's height and each capacitor keeps its width
    before, after = transistors(text), transistors(result)
    for name, device in after.items():
        if not pocket_of(device):
            continue
        if is_capacitor(device) and device["w"] != before[name]["w"]:
            raise SizingError(f"{name} is a boost capacitor, whose width is its pocket's")
        if not is_capacitor(device) and device["w"] / device["ng"] > FINGER_WIDTH + 1e-9:
            raise SizingError(f"{name}: fingers of {device['w'] / device['ng']:g} um, where a pocket holds "
                              f"{FINGER_WIDTH:g} um")

    # Follow the pocket lengths
    if reference is None:
        reference = capacitor_pockets(text)
    grown = {pocket: pocket_extent(result)[pocket] - pocket_extent(text)[pocket] for pocket in ("p", "n")}
    return result, {pocket: round(reference[pocket] + grown[pocket], 6) for pocket in ("p", "n")}


def capacitor_pockets(text):
    """bsdrv_4's pocket lengths, each its capacitor's length and what the pocket holds beside it."""
    lengths = {}
    for device in ("MCP", "MCN"):
        found = re.search(rf"^{device} .*\bl=([0-9.]+)u", text, re.M)
        if not found:
            raise SizingError(f"the schematic has no {device} with a length")
        lengths[device] = float(found[1])
    return {"p": lengths["MCP"] + P_POCKET_BESIDE, "n": lengths["MCN"] + N_POCKET_BESIDE}


# Deck

# Keep buf_4 beside the swept driver, as the sweep always has. Without it ngspice takes other
# time steps, and small figures such as bsdrv_4's droop move by up to a tenth.
BESIDE = "buf_4"


def bench_lines(cell):
    try:
        return BENCH.read_text().splitlines()[:1] + spice.keep_cells(spice.bench_body(BENCH), [cell, BESIDE], BENCH)
    except (OSError, spice.SpiceError) as error:
        raise SizingError(str(error)) from None


def bench_junctions(lines, cell):
    """The bench's junction elements on the driver and its copy, as line index, label and pocket."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("*") or not JUNCTION.search(line):
            continue
        nets = [word.lower() for word in line.split()[1:] if "=" not in word]
        pockets = [(label, net.rsplit(".", 1)[1]) for label in (cell, f"{cell}{drivers.HIGH}")
                   for net in nets if net in (f"x{label}.p", f"x{label}.n")]
        if len(pockets) != 1:
            raise SizingError(f"{BENCH.name}: a junction element on no single pocket of x{cell}: {line!r}")
        found.append((index, *pockets[0]))
    return found


def reference_pockets(cell, text):
    """The pocket lengths of the committed schematic: bsdrv_4's rule, or the bench's elements."""
    if cell in ADDED_JUNCTIONS:
        return capacitor_pockets(text)
    lines = bench_lines(cell)
    lengths = {}
    for index, label, pocket in bench_junctions(lines, cell):
        found = re.search(r"\bl=([0-9.]+)u", lines[index])
        if not found:
            raise SizingError(f"{BENCH.name}: a junction element without a length: {lines[index]!r}")
        lengths.setdefault(pocket, set()).add(float(found[1]))
    for pocket in ("p", "n"):
        if len(lengths.get(pocket, ())) != 1:
            raise SizingError(f"{BENCH.name}: the {pocket.upper()} pockets of x{cell} and its copy have lengths "
                              f"{sorted(lengths.get(pocket, ()))}, not one")
    return {pocket: lengths[pocket].pop() for pocket in ("p", "n")}


def deck(corner, pockets, cell=CELL, temperature=None):
    """The driver bench with the driver's pocket junctions at the given lengths, behind a header for one corner."""
    settings = CORNERS[corner]
    lines = bench_lines(cell)
    labels = (cell, f"{cell}{drivers.HIGH}")
    for label in labels:
        if not any(line.startswith(f"x{label} ") for line in lines):
            raise SizingError(f"the driver bench has no instance x{label}")
    found = bench_junctions(lines, cell)
    if cell in ADDED_JUNCTIONS:
        if found or any(JUNCTION.search(line) for line in lines if not line.startswith("*")):
            raise SizingError(f"{BENCH.name} has a junction element of its own on {cell}, which the sweep "
                              f"would count twice")

        # Add the junctions of the driver and of its copy on the second input, which the schematic lacks
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
        if len(ends) != 1:
            raise SizingError(f"{BENCH.name} has {len(ends)} .control lines, not one")
        junctions = []
        for label in labels:
            junctions += [
                f"xppocket_{label} x{label}.p vdd_{label} 0 isolbox l={pockets['p']:.4g}u w={P_POCKET_WIDTH}u",
                f"xnpocket_{label} x{label}.n 0 ddnwpsub w={N_POCKET_WIDTH}u l={pockets['n']:.4g}u",
            ]
        lines = lines[:ends[0]] + junctions + lines[ends[0]:]
    else:
        # Resize the bench's own elements, one on each pocket of each copy
        expected = sorted((label, pocket) for label in labels for pocket in ("p", "n"))
        if sorted((label, pocket) for _, label, pocket in found) != expected:
            raise SizingError(f"{BENCH.name} must hold one junction element on each pocket of x{cell} and its "
                              f"copy, and holds {sorted((label, pocket) for _, label, pocket in found)}, so the "
                              f"sweep would miss a junction or count one twice")
        for index, label, pocket in found:
            kind = "isolbox" if pocket == "p" else "ddnwpsub"
            if not re.search(rf"\b{kind}\b", lines[index]):
                raise SizingError(f"{BENCH.name}: the {pocket.upper()} pocket of x{label} is no {kind}: "
                                  f"{lines[index]!r}")
            lines[index] = re.sub(r"\bl=[0-9.]+u", f"l={pockets[pocket]:.4g}u", lines[index])
    header = [
        f".lib cornerMOShv.lib mos_{settings['process']}",
        f".lib cornerDIO.lib dio_{settings['process']}",
        f".lib cornerCAP.lib cap_{settings['passives']}",
        f".lib cornerRES.lib res_{settings['passives']}",
        f".temp {settings['temp'] if temperature is None else temperature}",
        f".param vdd={settings['vdd']}",
        ".include cells.spice",
    ]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def schematic(text):
    """CDL devices as the kit's ngspice subcircuits."""
    return "\n".join(re.sub(r"^M", "XM", line) for line in text.splitlines()) + "\n"


def schematic_path(cell):
    return ROOT / f"cells/{cell}/{cell}.cdl"


# Runs

def job(arguments):
    cell, name, corner, temperature, folder = arguments
    try:
        committed = schematic_path(cell).read_text()
        text, pockets = sized(committed, VARIANTS[cell][name], reference_pockets(cell, committed))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        beside = schematic_path(BESIDE).read_text()
        (folder / "cells.spice").write_text(schematic(text) + schematic(beside) + STATED_LOAD)
        run_ngspice(folder, deck(corner, pockets, cell, temperature), output=f"drivers_{cell}.txt")
        (folder / "run.sp").write_text((folder / "deck.sp").read_text())
        run = drivers.read_run(folder / f"drivers_{cell}.txt", CORNERS[corner]["vdd"])
        figures = drivers.measure_run(run)
        return cell, name, corner, temperature, figures, None
    except (SizingError, MeasureError, SpiceError, OSError) as error:
        return cell, name, corner, temperature, None, str(error)


def plan(cells, temperatures, out):
    """The runs of each cell's variants at each corner and each added temperature, after checking every variant."""
    jobs = []
    for cell in cells:
        try:
            committed = schematic_path(cell).read_text()
        except OSError as error:
            raise SizingError(f"{schematic_path(cell)}: {error.strerror}") from None
        reference = reference_pockets(cell, committed)
        for index, (name, changes) in enumerate(VARIANTS[cell].items()):
            text, pockets = sized(committed, changes, reference)
            try:
                gate_area = baselines.input_gate_area(*baselines.parse_cdl(text, cell, name), name)
            except baselines.BaselineError as error:
                raise SizingError(str(error)) from None
            print(f"driver_sizing: {cell} {name!r}: input gate {gate_area:.3g} um2, "
                  f"P pocket {pockets['p']:.4g} um, N pocket {pockets['n']:.4g} um long", flush=True)
            for corner, settings in CORNERS.items():
                added = sorted(set(TEMPERATURES[cell]) | set(temperatures))
                for temperature in [None] + [value for value in added if value != settings["temp"]]:
                    where = corner if temperature is None else f"{corner}_{temperature:g}C"
                    jobs.append((cell, name, corner, temperature, f"{out}/{cell}/{index}_{where}"))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing sweep of the bootstrapped drivers on the schematic")
    parser.add_argument("--cell", action="append", choices=CELLS,
                        help="a driver to sweep, repeatable; every driver unless given")
    parser.add_argument("--temperatures", type=float, nargs="*", default=[],
                        help="temperatures in C at which every corner also runs, beside each cell's own")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    cells = arguments.cell or list(CELLS)
    began = time.monotonic()
    try:
        jobs = plan(cells, arguments.temperatures, arguments.out)
    except SizingError as error:
        print(f"driver_sizing: error: {error}", file=sys.stderr)
        return 1
    print(f"driver_sizing: {len(jobs)} runs of {', '.join(cells)} at {', '.join(CORNERS)}, {arguments.jobs} jobs",
          flush=True)

    # Print each cell's table as its runs come back
    failures, shown = 0, None
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for cell, name, corner, temperature, figures, error in pool.map(job, jobs):
            names = FIGURES + EXTRA_FIGURES[cell]
            if cell != shown:
                print(f"{cell}: variant corner " + " ".join(names), flush=True)
                shown = cell
            where = corner if temperature is None else f"{corner}@{temperature:g}C"
            if error:
                print(f"driver_sizing: error: {cell} {name} at {where}: {error}", file=sys.stderr)
                failures += 1
                continue
            print(f"{name!r} {where} " + " ".join(f"{figures[key]:.3g}" for key in names), flush=True)
    print(f"driver_sizing: {len(jobs)} runs took {time.monotonic() - began:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
