# Peak supply study

import argparse
import csv
import difflib
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

from pokick import config as configuration
from pokick.characterise import CharacteriseError, read_corners

ROOT = Path(__file__).resolve().parent.parent
SIDES = {"nn": "high side", "pp": "low side"}
HEADER = ["row", "where", "value", "unit", "netlist"]

# Sweeps, in mV so that the grids stay exact
COARSE_MV = range(1650, 2451, 100)
FINE_STEP_MV = 10
FINE_WINDOW_MV = 20

# Line of the figures that gives the lowest crossing, which the datasheet reads back
LOWEST = "The lowest crossing is {supply:.3f} V, on the {side} at {corner} and {temperature:g} C."
LOWEST_PATTERN = (r"^The lowest crossing is (?P<supply>\d+\.\d+) V, on the (?P<side>high side|low side) at "
                  r"(?P<corner>tt|ss|ff) and (?P<temperature>-?\d+) C\.$")

# A fault sits this far past the crossing, rounded up to a whole mV
FAULT_STEP_MV = 10


class PeakSupplyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    side: str
    name: str
    figure: str
    limit: float
    temperatures: tuple


@dataclass(frozen=True)
class Crossing:
    side: str
    corner: str
    temperature: float
    supply: float
    below: tuple
    above: tuple


# Rows of the configuration

def read_rows(config, cell):
    rows = []
    for side in SIDES:
        name = f"{cell}_{side}_peak"
        figure = f"drivers.{cell}_{side}_peak_v"
        try:
            spec = configuration.spec_row(config, name, figure)
        except configuration.ConfigError as error:
            raise PeakSupplyError(str(error)) from None
        if not isinstance(spec.get("max"), (int, float)):
            raise PeakSupplyError(f"{config}: [[spec]] {name} has no numeric max")
        temperatures = spec.get("at", {}).get("temp")
        if not temperatures or not all(isinstance(value, (int, float)) for value in temperatures):
            raise PeakSupplyError(f"{config}: [[spec]] {name} names no temperatures in at")
        rows.append(Row(side, name, figure, float(spec["max"]), tuple(float(value) for value in temperatures)))
    if rows[0].temperatures != rows[1].temperatures:
        raise PeakSupplyError(f"{config}: {rows[0].name} and {rows[1].name} judge different temperatures")
    return rows


# Values of a signoff run

def parse_where(path, where):
    words = where.split()
    if not words or "=" in words[0] or any(word.count("=") != 1 for word in words[1:]):
        raise PeakSupplyError(f"{path}: can't read the point {where!r}")
    conditions = dict(word.split("=") for word in words[1:])
    missing = [key for key in ("vdd", "temp") if key not in conditions]
    if missing:
        raise PeakSupplyError(f"{path}: the point {where!r} has no {' and no '.join(missing)}")
    try:
        return words[0], float(conditions["temp"]), round(float(conditions["vdd"]) * 1000)
    except ValueError:
        raise PeakSupplyError(f"{path}: can't read the point {where!r}") from None


def read_values(path, rows):
    """Peaks by (row, corner, temperature, supply in mV) from a values.csv of signoff sim."""
    path = Path(path)
    names = {row.name for row in rows}
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise PeakSupplyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PeakSupplyError(f"{path}: not a text file") from None
    if not records or records[0] != HEADER:
        raise PeakSupplyError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise PeakSupplyError(f"{path}, line {number}: {len(record)} fields, not {len(HEADER)}")
        name, where, value, _, netlist = record
        if name not in names:
            continue
        if netlist != "layout":
            raise PeakSupplyError(f"{path}, line {number}: {name} comes from the {netlist} netlist, not the layout")
        try:
            peak = float(value)
        except ValueError:
            raise PeakSupplyError(f"{path}, line {number}: not a number: {value!r}") from None
        if not math.isfinite(peak):
            raise PeakSupplyError(f"{path}, line {number}: not a finite number: {value!r}")
        key = (name, *parse_where(path, where))
        if key in values and values[key] != peak:
            raise PeakSupplyError(f"{path}, line {number}: {name} at {where} is both {values[key]} and {peak}")
        values[key] = peak
    return values


# Crossing of the limit

def bracket(points, limit):
    """The first two neighbouring points of a sweep, (supply, peak) each, where the peak passes the limit."""
    points = sorted(points)
    if len(points) < 2:
        raise PeakSupplyError(f"a sweep needs two points to bracket {limit} V, and this one has {len(points)}")
    if points[0][1] > limit:
        raise PeakSupplyError(f"the sweep starts above {limit} V, {points[0][1]:.4f} V at {points[0][0]:.3f} V")
    for below, above in zip(points, points[1:]):
        if below[1] <= limit < above[1]:
            return below, above
    raise PeakSupplyError(f"the sweep never passes {limit} V, {max(peak for _, peak in points):.4f} V at most "
                          f"up to {points[-1][0]:.3f} V")


def crossing(points, limit, max_step):
    """The supply where the peak reaches the limit, between two points at most max_step apart."""
    below, above = bracket(points, limit)
    if above[0] - below[0] > max_step + 1e-9:
        raise PeakSupplyError(f"{limit} V lies between {below[0]:.3f} V and {above[0]:.3f} V, more than "
                              f"{max_step * 1000:.0f} mV apart")
    supply = below[0] + (limit - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    return supply, below, above


def sweep_points(values, row, corner, temperature):
    return [(supply / 1000, peak) for (name, where, temp, supply), peak in values.items()
            if name == row.name and where == corner and temp == temperature]


def find_crossings(values, rows, corners, max_step):
    crossings = []
    for row in rows:
        for corner in corners:
            for temperature in row.temperatures:
                points = sweep_points(values, row, corner, temperature)
                try:
                    supply, below, above = crossing(points, row.limit, max_step)
                except PeakSupplyError as error:
                    raise PeakSupplyError(f"{row.figure} at {corner} and {temperature:g} C: {error}") from None
                crossings.append(Crossing(row.side, corner, temperature, supply, below, above))
    return crossings


def worst(crossings):
    if not crossings:
        raise PeakSupplyError("no crossing to choose from")
    return min(crossings, key=lambda found: found.supply)


def fault_supply(crossings, side, corner):
    """One step past the lowest crossing of a side at a corner, in V, rounded up to a whole mV."""
    found = [one for one in crossings if one.side == side and one.corner == corner]
    if not found:
        raise PeakSupplyError(f"no crossing of the {SIDES[side]} at {corner}")
    lowest = worst(found)
    return lowest, math.ceil(round(lowest.supply * 1000 + FAULT_STEP_MV, 6)) / 1000


# Sweeps through signoff sim

def sweep(config, bench, corner, supplies_mv, temperatures, out, jobs, signoff="signoff"):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    command = [signoff, "sim", str(config), bench, "--corner", corner,
               "--at", "vdd=" + ",".join(f"{supply / 1000:.3f}" for supply in supplies_mv),
               "--at", "temp=" + ",".join(f"{temperature:g}" for temperature in temperatures),
               "-j", str(jobs), "--out", str(out)]
    print(f"peak_supply: {corner}: {len(supplies_mv)} supplies from {supplies_mv[0] / 1000:.3f} V to "
          f"{supplies_mv[-1] / 1000:.3f} V at {', '.join(f'{value:g} C' for value in temperatures)}", flush=True)
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                  env=os.environ | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise PeakSupplyError(f"can't run {signoff}: {error.strerror}") from None

    # signoff sim ends with 1 whenever a row misses, which the sweep means to happen, or
    # when a row of another driver prints nothing; only a whole, readable run counts
    text = log.read_text(errors="replace")
    if done.returncode not in (0, 1) or "Not a sign-off." not in text:
        raise PeakSupplyError(f"signoff sim at {corner} ended with {done.returncode} before its summary; see {log}")
    broken = [line for line in text.splitlines() if re.search(r"\bruns? failed\b", line)]
    if broken:
        raise PeakSupplyError(f"signoff sim at {corner}: {broken[0][:300]}; see {log}")
    print(f"peak_supply: {corner}: done in {time.monotonic() - start:.0f} s, log in {log}", flush=True)
    return out / "spec/values.csv"


def check_complete(values, rows, corner, supplies_mv, temperatures, path):
    for row in rows:
        for temperature in temperatures:
            for supply in supplies_mv:
                if (row.name, corner, temperature, supply) not in values:
                    raise PeakSupplyError(f"{path} has no {row.name} at {corner}, {temperature:g} C and "
                                          f"{supply / 1000:.3f} V")


def fine_supplies(values, rows, corner, temperatures):
    """The 10 mV grid near each coarse crossing at a corner, without the coarse points."""
    wanted = set()
    for row in rows:
        for temperature in temperatures:
            points = sweep_points(values, row, corner, temperature)
            try:
                below, above = bracket(points, row.limit)
            except PeakSupplyError as error:
                raise PeakSupplyError(f"{row.figure} at {corner} and {temperature:g} C: {error}") from None
            estimate = below[0] + (row.limit - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
            low = max(round(below[0] * 1000), FINE_STEP_MV * math.floor(estimate * 1000 / FINE_STEP_MV) - FINE_WINDOW_MV)
            high = min(round(above[0] * 1000), FINE_STEP_MV * math.ceil(estimate * 1000 / FINE_STEP_MV) + FINE_WINDOW_MV)
            wanted |= set(range(low, high + 1, FINE_STEP_MV))
    return sorted(wanted - set(COARSE_MV))


def study(config, bench, cell, out, jobs, signoff="signoff"):
    rows = read_rows(config, cell)
    try:
        corners = list(read_corners(config))
    except CharacteriseError as error:
        raise PeakSupplyError(str(error)) from None
    temperatures = rows[0].temperatures

    # Clear the last study, so that a report never mixes two of them
    for stale in [*Path(out).glob("coarse_*"), *Path(out).glob("fine_*")]:
        if stale.is_dir():
            shutil.rmtree(stale)
        else:
            stale.unlink()

    values = {}
    for corner in corners:
        coarse = list(COARSE_MV)
        path = sweep(config, bench, corner, coarse, temperatures, Path(out) / f"coarse_{corner}", jobs, signoff)
        found = read_values(path, rows)
        check_complete(found, rows, corner, coarse, temperatures, path)
        values |= found

        fine = fine_supplies(values, rows, corner, temperatures)
        if fine:
            path = sweep(config, bench, corner, fine, temperatures, Path(out) / f"fine_{corner}", jobs, signoff)
            found = read_values(path, rows)
            check_complete(found, rows, corner, fine, temperatures, path)
            values |= found
    return rows, corners, values


def read_study(out, rows):
    paths = sorted([*Path(out).glob("coarse_*/spec/values.csv"), *Path(out).glob("fine_*/spec/values.csv")])
    if not paths:
        raise PeakSupplyError(f"{out} holds no run of signoff sim")
    values = {}
    for path in paths:
        for key, peak in read_values(path, rows).items():
            if key in values and values[key] != peak:
                raise PeakSupplyError(f"{path}: {key[0]} at {key[1]}, {key[2]:g} C and {key[3] / 1000:.3f} V "
                                      f"differs from another run")
            values[key] = peak
    return values


# Report

def table_lines(crossings):
    lines = [f"{'side':<10} {'corner':<6} {'temp (C)':>8} {'crossing (V)':>12}   bracket (V, peak V)"]
    for one in crossings:
        lines.append(f"{SIDES[one.side]:<10} {one.corner:<6} {one.temperature:>8g} {one.supply:>12.3f}   "
                     f"{one.below[0]:.3f}, {one.below[1]:.4f} to {one.above[0]:.3f}, {one.above[1]:.4f}")
    return lines


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule, *body, rule]


def render(crossings, faults, command):
    """The figures of doc/drivers.rst's peak supply section."""
    header = ["Side", "Corner", "Temperature", "Crossing supply", "Peak either side (10 mV apart)"]
    rows = [[SIDES[one.side], one.corner, f"{one.temperature:g} C", f"{one.supply:.3f} V",
             f"{one.below[1]:.3f} V at {one.below[0]:.2f} V, {one.above[1]:.3f} V at {one.above[0]:.2f} V"]
            for one in crossings]
    lowest = worst(crossings)
    fault_rows = [[name, SIDES[side], f"{supply:.3f} V", f"{lowest_side.supply:.3f} V at {lowest_side.corner} "
                   f"and {lowest_side.temperature:g} C"] for name, side, lowest_side, supply in faults]
    lines = [f".. Written by {command}, from its runs of signoff sim on the extracted netlist.", ""]
    lines += rst_table(header, rows)
    lines += ["", LOWEST.format(supply=lowest.supply, side=SIDES[lowest.side], corner=lowest.corner,
                                temperature=lowest.temperature), ""]
    lines += rst_table(["Fault", "Side", "ff supply", "Crossing it passes"], fault_rows)
    return "\n".join(lines) + "\n"


def read_lowest(path):
    """The lowest crossing supply and where it lies, from the figures that render wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PeakSupplyError(f"{path}: {error.strerror}") from None
    match = re.search(LOWEST_PATTERN, text, re.M)
    if not match:
        raise PeakSupplyError(f"{path}: no line giving the lowest crossing")
    return float(match["supply"]), f"the {match['side']} at {match['corner']} and {match['temperature']} C"


def corner_document(config, corner):
    """The configuration file that sets a corner's supply, and that file's text.

    Other files may add to the same corner, as the configuration adds its Liberty files.
    """
    try:
        documents = configuration.documents(config)
    except configuration.ConfigError as error:
        raise PeakSupplyError(str(error)) from None
    found = [path for path, data in documents
             if any(entry.get("name") == corner and "vdd" in entry for entry in data.get("corner", []))]
    if len(found) != 1:
        raise PeakSupplyError(f"{config}: {len(found)} files set the supply of corner {corner}, not one")
    return found[0], found[0].read_text()


def raise_supply(text, corner, supply):
    """The text of a limits file with one corner's vdd set to supply."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    hits = [index for index, block in enumerate(blocks)
            if block.startswith("[[corner]]") and re.search(rf'(?m)^name\s*=\s*"{re.escape(corner)}"\s*$', block)]
    if len(hits) != 1:
        raise PeakSupplyError(f"{len(hits)} [[corner]] tables named {corner}, not one")
    block = blocks[hits[0]]
    found = re.findall(r"(?m)^vdd\s*=\s*(\S+)\s*$", block)
    if len(found) != 1:
        raise PeakSupplyError(f"corner {corner} sets vdd {len(found)} times, not once")
    blocks[hits[0]] = re.sub(r"(?m)^vdd\s*=\s*\S+\s*$", f"vdd = {supply:.3f}", block)
    return "".join(blocks), found[0]


def fault_patch(path, text, corner, supply, crossing_found, row, command):
    relative = Path(path).resolve().relative_to(ROOT)
    changed, old = raise_supply(text, corner, supply)
    diff = difflib.unified_diff(text.splitlines(keepends=True), changed.splitlines(keepends=True),
                                f"a/{relative}", f"b/{relative}")
    words = (f"Deliberate test bug: the {corner} corner's supply is raised from {old} V to {supply:.3f} V, "
             f"10 mV past {crossing_found.supply:.3f} V, where {row.figure} reaches {row.limit:g} V at {corner} "
             f"and {crossing_found.temperature:g} C, so [[spec]] {row.name} must fail. The corner lives in the "
             f"locked limits, so the patch edits the copy of that file in the fault's copy of the project. "
             f"Written by {command}.")
    return textwrap.fill(words, 78) + "\n\n" + "".join(diff)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="the supply at which a driver's peak boosted voltage reaches its limit")
    parser.add_argument("action", choices=["run", "report"], help="run the sweeps, or report on the last ones")
    parser.add_argument("--config", default="signoff/boot15.toml")
    parser.add_argument("--bench", default="drivers")
    parser.add_argument("--cell", default="bsdrv_4")
    parser.add_argument("--out", default="build/peak_supply")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fault-corner", default="ff")
    parser.add_argument("--doc", help="write the figures for the driver page here")
    parser.add_argument("--faults", help="write the two peak fault patches into this folder")
    parser.add_argument("--run", default="make peak-supply", help="the command that made the runs")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "run":
            rows, corners, values = study(arguments.config, arguments.bench, arguments.cell, arguments.out,
                                          arguments.jobs)
        else:
            rows = read_rows(arguments.config, arguments.cell)
            corners = list(read_corners(arguments.config))
            print(f"peak_supply: reading the runs in {arguments.out}")
            values = read_study(arguments.out, rows)
        crossings = find_crossings(values, rows, corners, FINE_STEP_MV / 1000)
        faults = []
        for row in rows:
            lowest, supply = fault_supply(crossings, row.side, arguments.fault_corner)
            faults.append((f"{row.side}_peak_supply", row.side, lowest, supply))
        path, text = corner_document(arguments.config, arguments.fault_corner)
        patches = {name: fault_patch(path, text, arguments.fault_corner, supply, lowest, row, arguments.run)
                   for (name, _, lowest, supply), row in zip(faults, rows)}
    except (PeakSupplyError, CharacteriseError) as error:
        print(f"peak_supply: error: {error}", file=sys.stderr)
        return 1

    # Print the table, the worst case and the fault supplies
    for line in table_lines(crossings):
        print(f"peak_supply: {line}")
    lowest = worst(crossings)
    print(f"peak_supply: worst case {lowest.supply:.3f} V, {SIDES[lowest.side]} at {lowest.corner} and "
          f"{lowest.temperature:g} C")
    for name, side, found, supply in faults:
        print(f"peak_supply: {name}: {arguments.fault_corner} at {supply:.3f} V, past {found.supply:.3f} V "
              f"({SIDES[side]}, {found.temperature:g} C)")

    if arguments.doc:
        Path(arguments.doc).write_text(render(crossings, faults, arguments.run))
        print(f"peak_supply: wrote {arguments.doc}")
    if arguments.faults:
        for name, text in patches.items():
            target = Path(arguments.faults) / f"{name}.patch"
            target.write_text(text)
            print(f"peak_supply: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
