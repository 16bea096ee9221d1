# Equal-area and equal-input baselines

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pokick import config, drivers, spice
from pokick.characterise import CharacteriseError, read_corners
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/boot15.toml"
BENCH = ROOT / "benches/drivers.sp"
LOAD = "build/extracted/rcload.spice"

DRIVERS = drivers.BOOTSTRAPPED
CELLS = ("buf_4", "buf_16", "bsdrv_4", "bsconv_4", "bsee_4")
CORNERS = ("tt", "ss")
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
SIZINGS = {"area": "equal area", "input": "equal input"}

# The plain buffer that every baseline copies, and the drawn row cells that its area rule must give
TEMPLATE = "buf_4"
FITTED = ("inv_1", "buf_4")

# Drawn base of the bootstrapped drivers that are not drawn yet
DRIVER_BASE = "bsdrv_4"

# Finger columns as layout/row.rb draws them, in nm: a contact column and, per finger, the
# gate between two gaps and the next contact column. The side margin is buf_4's, whose
# devices start 0.29 um from either side of the cell.
CONTACT_COLUMN_NM = 300
GATE_TO_COLUMN_NM = 40
SIDE_MARGIN_NM = 290
GRID_NM = 5

MATCH = 0.01

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
INPUT = "a"


class BaselineError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_nm: int
    length_nm: int
    fingers: int
    multiplier: int

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def gate_area(self):
        return self.width_nm * self.length_nm * self.multiplier * 1e-6

    @property
    def columns_nm(self):
        """Row length that the device's fingers take beside the closing contact column."""
        return self.fingers * self.multiplier * (CONTACT_COLUMN_NM + 2 * GATE_TO_COLUMN_NM + self.length_nm)

    def size(self):
        return (self.model, self.width_nm, self.length_nm, self.fingers, self.multiplier)


@dataclass
class Area:
    sites: int
    site_nm: tuple
    source: str

    @property
    def um2(self):
        return self.sites * self.site_nm[0] * self.site_nm[1] * 1e-6


@dataclass
class Stage:
    fingers: int
    nmos_finger_nm: int
    pmos_finger_nm: int


@dataclass
class Buffer:
    label: str
    driver: str
    sizing: str
    rule: str
    first: Stage
    output: Stage
    lengths_nm: tuple

    def cdl(self):
        lines = [f"* {self.label}, the {self.sizing} baseline of {self.driver}, sized by pokick/baselines.py",
                 f".SUBCKT {self.label} A Y VDD VSS"]
        for index, (stage, drain, gate) in enumerate(((self.first, "net1", "A"), (self.output, "Y", "net1"))):
            for kind, finger, bulk, length in (("n", stage.nmos_finger_nm, "VSS", self.lengths_nm[0]),
                                               ("p", stage.pmos_finger_nm, "VDD", self.lengths_nm[1])):
                lines.append(f"M{kind.upper()}{index} {drain} {gate} {bulk} {bulk} sg13_hv_{kind}mos "
                             f"w={um(stage.fingers * finger)}u l={um(length)}u ng={stage.fingers}")
        return "\n".join(lines + [".ENDS"]) + "\n"

    def devices(self):
        return parse_cdl(self.cdl(), self.label, f"the {self.label} baseline")[1]


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def to_nm(text, where):
    try:
        value = spice.spice_number(text)
    except spice.SpiceError as error:
        raise BaselineError(f"{where}: {error}") from None
    if not value > 0:
        raise BaselineError(f"{where}: {text!r} is not a size")
    return round(value * 1e9)


# Schematics

def parse_cdl(text, cell, where):
    """The ports and MOS devices of one subcircuit of a CDL text."""
    try:
        ports, body = spice.read_subckt(text, cell)
    except spice.SpiceError as error:
        raise BaselineError(f"{where}: {error}") from None
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "M":
            raise BaselineError(f"{where}: not a MOS device line: {line!r}")
        nets = [word for word in words[1:] if "=" not in word]
        settings = [word for word in words[1:] if "=" in word]
        if len(nets) != 5:
            raise BaselineError(f"{where}: {words[0]} has {len(nets) - 1} nets before its model, not 4: {line!r}")
        if words[1:6] != nets:
            raise BaselineError(f"{where}: {words[0]} has a setting among its nets: {line!r}")
        model = nets[4].lower()
        if model not in MODELS:
            raise BaselineError(f"{where}: {words[0]} is a {nets[4]}, not a thick-oxide MOS device")
        values = {}
        for setting in settings:
            key, _, value = setting.partition("=")
            values[key.lower()] = value
        for key in ("w", "l"):
            if key not in values:
                raise BaselineError(f"{where}: {words[0]} has no {key}=")
        counts = {}
        for key in ("ng", "m"):
            text_value = values.get(key, "1")
            if not re.fullmatch(r"[1-9]\d*", text_value):
                raise BaselineError(f"{where}: {words[0]} has {key}={text_value}, not a whole count")
            counts[key] = int(text_value)
        devices.append(Device(words[0], *(net.lower() for net in nets[:4]), model,
                              to_nm(values["w"], f"{where}: {words[0]} w"), to_nm(values["l"], f"{where}: {words[0]} l"),
                              counts["ng"], counts["m"]))
    if not devices:
        raise BaselineError(f"{where}: {cell} has no device")
    return [port.lower() for port in ports], devices


def read_cdl(cell, cells=ROOT / "cells"):
    path = Path(cells) / cell / f"{cell}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise BaselineError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BaselineError(f"{path}: not a text netlist") from None
    return parse_cdl(text, cell, path)


def input_gate_area(ports, devices, where):
    """Sum of W x L of every gate on A, in um2."""
    if INPUT not in ports:
        raise BaselineError(f"{where}: no port A")
    gates = [device for device in devices if device.gate == INPUT]
    if not gates:
        raise BaselineError(f"{where}: no gate on A")
    return sum(device.gate_area for device in gates)


# Areas

def read_lef_size(path, name):
    """Width and height in nm of the one MACRO or SITE of a LEF view."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BaselineError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BaselineError(f"{path}: not a text LEF") from None
    blocks = re.findall(rf"^\s*(?:MACRO|SITE)\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                        text, re.S | re.M)
    if len(blocks) != 1:
        raise BaselineError(f"{path}: {len(blocks)} complete MACRO or SITE blocks named {name}, not one")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", blocks[0], re.M)
    if len(sizes) != 1:
        raise BaselineError(f"{path}: {name} has {len(sizes)} SIZE lines, not one")
    try:
        width, height = (round(float(value) * 1000) for value in sizes[0])
    except ValueError:
        raise BaselineError(f"{path}: {name} has the size {' by '.join(sizes[0])}, which is not a number") from None
    if width <= 0 or height <= 0:
        raise BaselineError(f"{path}: {name} has no positive size")
    return width, height


def read_site(lefs=ROOT / "lef"):
    return read_lef_size(Path(lefs) / "hv_site.lef", "HvSite")


def drawn_area(cell, site, lefs=ROOT / "lef"):
    path = Path(lefs) / f"{cell}.lef"
    width, height = read_lef_size(path, cell)
    if height != site[1] or width % site[0]:
        raise BaselineError(f"{path}: {cell} is {um(width)} by {um(height)} um, not whole sites of "
                            f"{um(site[0])} by {um(site[1])} um")
    return Area(width // site[0], site, "drawn")


def sites_of(length_nm, site):
    return -(-length_nm // site[0])


def buffer_length(devices, where):
    """Row length of a plain buffer's fingers, NMOS columns above PMOS columns."""
    for device in devices:
        if device.bulk != {"n": "vss", "p": "vdd"}[device.kind]:
            raise BaselineError(f"{where}: {device.name} sits on {device.bulk.upper()}, not in the row's band")
    columns = {kind: sum(device.columns_nm for device in devices if device.kind == kind) for kind in "np"}
    return 2 * SIDE_MARGIN_NM + CONTACT_COLUMN_NM + max(columns.values()), columns


def buffer_area(devices, site, where):
    length, columns = buffer_length(devices, where)
    fingers = sum(device.fingers * device.multiplier for device in devices if device.kind == "n")
    rule = (f"plain-buffer rule: the longer of {fingers} NMOS finger columns ({um(columns['n'])} um) and the PMOS "
            f"ones ({um(columns['p'])} um), a {um(CONTACT_COLUMN_NM)} um contact column and 2 x "
            f"{um(SIDE_MARGIN_NM)} um margin, {um(length)} um in whole sites")
    return Area(sites_of(length, site), site, rule)


def driver_area(cell, devices, base, base_devices, base_area, where):
    """A driver drawn as its base with a finger column for each device that the base lacks."""
    base_names = {device.name: device for device in base_devices}
    names = {device.name for device in devices}
    if missing := [name for name in base_names if name not in names]:
        raise BaselineError(f"{where}: {cell} lacks {', '.join(missing)} of {base}, which the rule cannot take away")
    for device in devices:
        if device.name in base_names and device.size() != base_names[device.name].size():
            raise BaselineError(f"{where}: {device.name} is not sized as in {base}")
    added = [device for device in devices if device.name not in base_names]
    if not added:
        return Area(base_area.sites, base_area.site_nm, f"{base}'s drawn area, with the same devices and sizes")

    # Add each pocket device to its pocket's length, and stack band devices as in a buffer
    places = {"p": [], "n": [], "band": []}
    for device in added:
        place = device.bulk if device.bulk in ("p", "n") else "band" if device.bulk in ("vdd", "vss") else None
        if place is None:
            raise BaselineError(f"{where}: {device.name} sits on {device.bulk.upper()}, in neither a pocket nor a band")
        places[place].append(device)
    pockets = sum(device.columns_nm for place in ("p", "n") for device in places[place])
    bands = {kind: sum(device.columns_nm for device in places["band"] if device.kind == kind) for kind in "np"}
    length = base_area.sites * base_area.site_nm[0] + pockets + max(bands.values())
    parts = [f"{device.name} in the {device.bulk.upper()} pocket ({um(device.columns_nm)} um)"
             for place in ("p", "n") for device in places[place]]
    if places["band"]:
        parts.append(f"{' and '.join(device.name for device in places['band'])} in the bands, stacked "
                     f"({um(max(bands.values()))} um)")
    rule = (f"{base}'s drawn {base_area.sites} sites plus a finger column for each device that it lacks, "
            f"{', '.join(parts)}, {um(length)} um in whole sites")
    return Area(sites_of(length, site=base_area.site_nm), base_area.site_nm, rule)


def schematic_only(path=CONFIG):
    """Cells that the configuration simulates on schematic, with no layout."""
    try:
        return {entry["name"] for entry in config.tables(path, "cell") if entry.get("layout") == ""}
    except config.ConfigError as error:
        raise BaselineError(str(error)) from None


def cell_areas(cells, site, undrawn, lefs=ROOT / "lef", schematics=ROOT / "cells"):
    """Each cell's area, drawn or estimated, and its input gate area, with the rule's check on the fitted cells."""
    netlists = {cell: read_cdl(cell, schematics) for cell in dict.fromkeys(list(cells) + list(FITTED) + [DRIVER_BASE])}
    for cell in FITTED + (DRIVER_BASE,):
        if cell in undrawn:
            raise BaselineError(f"{cell} is not drawn, and the area rules rest on its drawn area")
    drawn = {cell: drawn_area(cell, site, lefs) for cell in netlists if cell not in undrawn}

    # Check the plain-buffer rule on the drawn row cells that it was fitted to
    for cell in FITTED:
        estimate = buffer_area(netlists[cell][1], site, cell)
        if estimate.sites != drawn[cell].sites:
            raise BaselineError(f"the plain-buffer rule gives {cell} {estimate.sites} sites where it is drawn on "
                                f"{drawn[cell].sites}")

    # Estimate what is not drawn
    areas = {}
    for cell in cells:
        ports, devices = netlists[cell]
        if cell in drawn:
            area = drawn[cell]
        elif cell in DRIVERS:
            area = driver_area(cell, devices, DRIVER_BASE, netlists[DRIVER_BASE][1], drawn[DRIVER_BASE], cell)
        else:
            area = buffer_area(devices, site, cell)
        areas[cell] = (area, input_gate_area(ports, devices, cell))
    return areas


# Sizing

@dataclass
class Template:
    nmos_finger_nm: int
    pmos_finger_nm: int
    lengths_nm: tuple
    stage_ratio: float

    @property
    def ratio(self):
        return self.pmos_finger_nm / self.nmos_finger_nm


def read_template(ports, devices, where):
    """buf_4's finger widths, lengths and stage ratio."""
    first = {device.kind: device for device in devices if device.gate == INPUT}
    drains = {device.drain for device in first.values()} | {device.source for device in first.values()}
    inner = drains - {"vdd", "vss"}
    output = {device.kind: device for device in devices if device.gate in inner}
    if len(first) != 2 or len(output) != 2 or len(devices) != 4 or len(inner) != 1:
        raise BaselineError(f"{where}: not a two-stage buffer of one NMOS and one PMOS a stage")
    for stage in (first, output):
        if stage["n"].fingers != stage["p"].fingers:
            raise BaselineError(f"{where}: a stage has {stage['n'].fingers} NMOS and {stage['p'].fingers} PMOS fingers")
    for kind in "np":
        if first[kind].length_nm != output[kind].length_nm:
            raise BaselineError(f"{where}: the stages' {kind.upper()}MOS lengths differ")
    return Template(output["n"].width_nm // output["n"].fingers, output["p"].width_nm // output["p"].fingers,
                    (output["n"].length_nm, output["p"].length_nm), output["n"].width_nm / first["n"].width_nm)


def on_grid(nm):
    return math.floor(nm / GRID_NM + 0.5) * GRID_NM


def stage_of_width(nmos_nm, template):
    """Equal fingers no wider than the template's, for an NMOS width and the template's P to N ratio."""
    fingers = max(1, -(-round(nmos_nm) // template.nmos_finger_nm))
    nmos_finger = on_grid(nmos_nm / fingers)
    return Stage(fingers, nmos_finger, on_grid(nmos_finger * template.ratio))


def check_match(value, target, what):
    if abs(value - target) > MATCH * target:
        raise BaselineError(f"{what} is {value:.4g} against {target:.4g}, {abs(value / target - 1):.1%} off, "
                            f"over {MATCH:.0%}")


def buffer_sites(fingers, template, site):
    per_finger = CONTACT_COLUMN_NM + 2 * GATE_TO_COLUMN_NM + max(template.lengths_nm)
    return sites_of(2 * SIDE_MARGIN_NM + CONTACT_COLUMN_NM + fingers * per_finger, site)


def equal_area(driver, area, template, site):
    """Whole row fingers nearest the driver's area, a quarter of them in the first stage as in buf_4."""
    best = min(range(2, area.sites + 2), key=lambda fingers: (abs(buffer_sites(fingers, template, site) - area.sites),
                                                               fingers))
    first = math.floor(best / (1 + template.stage_ratio) + 0.5)
    stages = [Stage(count, template.nmos_finger_nm, template.pmos_finger_nm) for count in (first, best - first)]
    rule = (f"whole fingers of {um(template.nmos_finger_nm)}/{um(template.lengths_nm[0])} and "
            f"{um(template.pmos_finger_nm)}/{um(template.lengths_nm[1])} nearest {driver}'s {area.sites} sites, "
            f"1 in {1 + template.stage_ratio:g} of them in the first stage as in {TEMPLATE}")
    return Buffer(f"area_{driver}", driver, SIZINGS["area"], rule, *stages, template.lengths_nm)


def equal_input(driver, gate_area, template):
    """A first stage of the driver's input gate area, and an output stage of buf_4's stage ratio."""
    nmos = gate_area / (template.lengths_nm[0] + template.ratio * template.lengths_nm[1]) * 1e6
    first = stage_of_width(nmos, template)
    output = stage_of_width(template.stage_ratio * first.fingers * first.nmos_finger_nm, template)
    rule = (f"first stage of {driver}'s {gate_area:.2f} um2 of gate on A, output stage "
            f"{template.stage_ratio:g} times its width as in {TEMPLATE}, in equal fingers no wider than "
            f"{um(template.nmos_finger_nm)} and {um(template.pmos_finger_nm)} um")
    return Buffer(f"input_{driver}", driver, SIZINGS["input"], rule, first, output, template.lengths_nm)


def size_baselines(areas, template, site):
    """Both baselines of every driver, each checked against the driver's figure that it matches."""
    baselines = []
    for driver in DRIVERS:
        area, gate_area = areas[driver]
        for buffer in (equal_area(driver, area, template, site), equal_input(driver, gate_area, template)):
            devices = buffer.devices()
            found = buffer_area(devices, site, buffer.label)
            buffer_gate = input_gate_area(["a"], devices, buffer.label)
            if buffer.sizing == SIZINGS["area"]:
                check_match(found.um2, area.um2, f"{buffer.label}'s area in um2")
            else:
                check_match(buffer_gate, gate_area, f"{buffer.label}'s input gate area in um2")
            baselines.append((buffer, found, buffer_gate))
    return baselines


# Second simulation

def rename(line, label):
    """A driver bench line of the template buffer, for the baseline of a label."""
    def renamed(match):
        word = match[0]
        for prefix in spice.CELL_PREFIXES:
            if word.lower() == f"{prefix}{TEMPLATE}":
                return f"{prefix}{label}"
        return word
    return re.sub(r"[A-Za-z0-9_]+", renamed, line)


def deck(label, header, bench=BENCH, measures=()):
    """The driver bench's lines of buf_4 with buf_4 renamed to the label, behind the corner's header."""
    try:
        text = spice.bench_deck(header, ["cells.spice"], bench, cells=[TEMPLATE])
    except spice.SpiceError as error:
        raise BaselineError(str(error)) from None
    lines = text.splitlines()
    kept = [rename(line, label) for line in lines[1:] if not line.startswith("*")]
    lines = lines[:1] + [line for index, line in enumerate(kept) if line.strip() or (index and kept[index - 1].strip())]
    if not any(line.split()[:1] == [f"x{label}"] and line.split()[-1] == label for line in lines):
        raise BaselineError(f"{bench} has no instance of {TEMPLATE} to rename")
    if measures:
        end = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
        if len(end) != 1:
            raise BaselineError(f"{bench}: {len(end)} .endc lines, not one")
        lines = lines[:end[0]] + list(measures) + lines[end[0]:]
    return "\n".join(lines) + "\n"


def cells_text(buffer, load_path):
    """The buffer as the kit's subcircuits, beside rcload's netlist."""
    try:
        load, _, _ = spice.read_cell(load_path, "rcload")
    except spice.SpiceError as error:
        raise BaselineError(str(error)) from None
    netlist = "\n".join(re.sub(r"^M", "XM", line) for line in buffer.cdl().splitlines())
    return f"{netlist}\n\n{load.rstrip()}\n"


def simulate(buffer, name, corner, folder, load_path, measures=()):
    """Run one baseline at one corner in its folder, and measure it as the driver bench does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.kit_header(name, corner)
    except spice.SpiceError as error:
        raise BaselineError(str(error)) from None
    text = deck(buffer.label, header, measures=measures)
    (folder / "cells.spice").write_text(cells_text(buffer, load_path))
    (folder / "run.sp").write_text(text)
    output = f"drivers_{buffer.label}.txt"
    try:
        spice.run_ngspice(folder, text, output=output)
        run = drivers.read_run(folder / output, corner["vdd"])
        if run.bootstrapped:
            raise BaselineError(f"pokick.drivers takes {buffer.label} for a bootstrapped driver")
        return drivers.measure_run(run)
    except (spice.SpiceError, MeasureError) as error:
        raise BaselineError(f"{buffer.label} at {name}: {error}") from None


def job(arguments):
    buffer, name, corner, folder, load_path = arguments
    try:
        return buffer.label, name, simulate(buffer, name, corner, folder, load_path), None
    except (BaselineError, OSError) as error:
        return buffer.label, name, None, str(error)


# Output

def device_text(device):
    return (f"{device.name} {device.kind.upper()}MOS {um(device.width_nm)}/{um(device.length_nm)} um "
            f"in {device.fingers} fingers")


def print_cells(areas):
    print(f"{'cell':<16}{'sites':>6}{'area um2':>10}{'gate on A um2':>15}  area from")
    for cell, (area, gate_area) in areas.items():
        print(f"{cell:<16}{area.sites:>6}{area.um2:>10.2f}{gate_area:>15.2f}  {area.source}")


def print_figures(baselines, figures):
    names = list(dict.fromkeys(key for result in figures.values() for key in result))
    print(f"{'baseline':<16}{'matches':<10}{'sizing':<13}{'area um2':>9}{'gate on A um2':>15}  corner  "
          + "  ".join(names))
    for buffer, area, gate_area in baselines:
        for name in CORNERS:
            values = figures[(buffer.label, name)]
            print(f"{buffer.label:<16}{buffer.driver:<10}{buffer.sizing:<13}{area.um2:>9.2f}{gate_area:>15.2f}  "
                  f"{name:<6}  " + "  ".join(f"{values[key]:>{len(key)}.4g}" for key in names))


def area_record(area, gate_area):
    return {"sites": area.sites, "area_um2": round(area.um2, 4), "area_from": area.source,
            "input_gate_um2": round(gate_area, 4)}


def figures_record(run, corners, areas, baselines, figures, load_path):
    return {
        "run": run,
        "simulation": (f"second simulation of each baseline buffer on its schematic into {load_path}, with the "
                       f"driver bench's input, measured by pokick.drivers"),
        "corners": {name: {key: corners[name][key] for key in CORNER_KEYS if key in corners[name]}
                    for name in CORNERS},
        "cells": {cell: area_record(*values) for cell, values in areas.items()},
        "baselines": {
            buffer.label: dict(driver=buffer.driver, sizing=buffer.sizing, rule=buffer.rule,
                               devices=[{"name": device.name, "model": device.model, "w_um": device.width_nm / 1000,
                                         "l_um": device.length_nm / 1000, "fingers": device.fingers}
                                        for device in buffer.devices()],
                               **area_record(area, gate_area),
                               figures={name: figures[(buffer.label, name)] for name in CORNERS})
            for buffer, area, gate_area in baselines},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="equal-area and equal-input baselines of the bootstrapped drivers")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--load", default=LOAD, help="rcload's extracted netlist")
    parser.add_argument("--out", default="build/baselines")
    parser.add_argument("--run", default="python3 -m pokick.baselines", help="the command named in the figures")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    (out / "figures.json").unlink(missing_ok=True)

    # Read the areas and size the buffers
    try:
        corners = read_corners(arguments.config)
        if missing := [name for name in CORNERS if name not in corners]:
            raise BaselineError(f"{arguments.config}: no corner {', '.join(missing)}")
        site = read_site()
        areas = cell_areas(CELLS, site, schematic_only(arguments.config))
        template = read_template(*read_cdl(TEMPLATE), TEMPLATE)
        baselines = size_baselines(areas, template, site)
    except (BaselineError, CharacteriseError) as error:
        print(f"baselines: error: {error}", file=sys.stderr)
        return 1
    print(f"baselines: site {um(site[0])} x {um(site[1])} um; the plain-buffer rule gives "
          f"{' and '.join(FITTED)} their drawn sites")
    print_cells(areas)
    for buffer, area, gate_area in baselines:
        print(f"baselines: {buffer.label}, {buffer.sizing} with {buffer.driver}: {buffer.rule}")
        print(f"baselines: {buffer.label}: " + ", ".join(device_text(device) for device in buffer.devices())
              + f"; {area.sites} sites by the plain-buffer rule, {area.um2:.2f} um2, {gate_area:.2f} um2 of gate on A")

    # Run every baseline at every corner, so that one failure still shows the others
    jobs = [(buffer, name, corners[name], out / name / buffer.label, arguments.load)
            for buffer, _, _ in baselines for name in CORNERS]
    print(f"baselines: {len(jobs)} runs at {', '.join(CORNERS)} into {arguments.load}, {arguments.jobs} jobs")
    figures, failures = {}, 0
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for label, name, result, error in pool.map(job, jobs):
            if error:
                print(f"baselines: error: {error}", file=sys.stderr)
                failures += 1
                continue
            print(f"baselines: {label} at {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()))
            figures[(label, name)] = result
    if failures:
        print(f"baselines: error: {failures} of {len(jobs)} runs failed, so no figures are written", file=sys.stderr)
        return 1

    print_figures(baselines, figures)
    record = figures_record(arguments.run, corners, areas, baselines, figures, arguments.load)
    (out / "figures.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"baselines: wrote {out / 'figures.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
