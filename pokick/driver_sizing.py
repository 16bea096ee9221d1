# bsdrv_4 sizing sweep

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pokick import drivers, spice
from pokick.measure import MeasureError
from pokick.spice import SpiceError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = "bsdrv_4"
BENCH = ROOT / "benches/drivers.sp"
SCHEMATIC = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"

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

# Each variant changes device sizes of the committed schematic, as DEVICE.w or DEVICE.l
# in um. The capacitors keep the widths that the pockets leave them, and only grow longer.
VARIANTS = {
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
}

# Drawn pockets round the capacitors: the isolbox's outside and the N pocket's NWell.
# The heights are the row's, and the lengths add what each pocket holds beside its
# capacitor, as cells/bsdrv_4/bsdrv_4.rb draws it.
P_POCKET_WIDTH = 6.66
P_POCKET_BESIDE = 6.49
N_POCKET_WIDTH = 3.46
N_POCKET_BESIDE = 4.85

FIGURES = ["rise_ns", "fall_ns", "boost_neg_mv", "boost_pos_mv", "p_k", "n_k", "forward_p_v", "forward_n_v",
           "droop_mv_per_us", "nn_peak_v", "pp_peak_v"]


class SizingError(Exception):
    pass


def sized(text, changes):
    """The schematic with some device sizes changed, and the pocket lengths that follow."""
    lines = text.splitlines()
    for key, value in changes.items():
        device, parameter = key.split(".")
        pattern = re.compile(rf"^({device} .*\b{parameter}=)([0-9.]+)u", re.M)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise SizingError(f"{key}: {len(hits)} devices match")
        lines[hits[0]] = pattern.sub(rf"\g<1>{value:g}u", lines[hits[0]])
    text = "\n".join(lines) + "\n"
    lengths = {}
    for device in ("MCP", "MCN"):
        found = re.search(rf"^{device} .*\bl=([0-9.]+)u", text, re.M)
        if not found:
            raise SizingError(f"the schematic has no {device} with a length")
        lengths[device] = float(found[1])
    return text, {"p": lengths["MCP"] + P_POCKET_BESIDE, "n": lengths["MCN"] + N_POCKET_BESIDE}


def deck(corner, pockets):
    """The driver bench with the kit's pocket junction elements added, behind a header for one corner."""
    settings = CORNERS[corner]
    try:
        lines = BENCH.read_text().splitlines()[:1] + spice.keep_cells(spice.bench_body(BENCH), [CELL, "buf_4"], BENCH)
    except (OSError, spice.SpiceError) as error:
        raise SizingError(str(error)) from None
    if any(re.search(r"\b(isolbox|ddnwpsub|dpwdnw)\b", line) for line in lines if not line.startswith("*")):
        raise SizingError(f"{BENCH.name} has a junction element of its own, which the sweep would count twice")

    # Add the junctions of the driver and of its copy on the second input, which the schematic lacks
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(ends) != 1:
        raise SizingError(f"{BENCH.name} has {len(ends)} .control lines, not one")
    junctions = []
    for label in (CELL, f"{CELL}{drivers.HIGH}"):
        if not any(line.startswith(f"x{label} ") for line in lines):
            raise SizingError(f"the driver bench has no instance x{label}")
        junctions += [
            f"xppocket_{label} x{label}.p vdd_{label} 0 isolbox l={pockets['p']:.4g}u w={P_POCKET_WIDTH}u",
            f"xnpocket_{label} x{label}.n 0 ddnwpsub w={N_POCKET_WIDTH}u l={pockets['n']:.4g}u",
        ]
    lines = lines[:ends[0]] + junctions + lines[ends[0]:]
    header = [
        f".lib cornerMOShv.lib mos_{settings['process']}",
        f".lib cornerDIO.lib dio_{settings['process']}",
        f".lib cornerCAP.lib cap_{settings['passives']}",
        f".lib cornerRES.lib res_{settings['passives']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".include cells.spice",
    ]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def schematic(text):
    """CDL devices as the kit's ngspice subcircuits."""
    return "\n".join(re.sub(r"^M", "XM", line) for line in text.splitlines()) + "\n"


def job(arguments):
    name, corner, folder = arguments
    try:
        text, pockets = sized(SCHEMATIC.read_text(), VARIANTS[name])
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        baseline = (ROOT / "cells/buf_4/buf_4.cdl").read_text()
        (folder / "cells.spice").write_text(schematic(text) + schematic(baseline) + STATED_LOAD)
        run_ngspice(folder, deck(corner, pockets), output=f"drivers_{CELL}.txt")
        (folder / "run.sp").write_text((folder / "deck.sp").read_text())
        run = drivers.read_run(folder / f"drivers_{CELL}.txt", CORNERS[corner]["vdd"])
        return name, corner, drivers.measure_run(run), None
    except (SizingError, MeasureError, SpiceError, OSError) as error:
        return name, corner, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bsdrv_4 sizing sweep on the schematic")
    parser.add_argument("--out", default="build/sizing/bsdrv_4")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    jobs = [(name, corner, f"{arguments.out}/{index}_{corner}")
            for index, name in enumerate(VARIANTS) for corner in CORNERS]
    print(f"driver_sizing: {len(VARIANTS)} variants at {', '.join(CORNERS)}, {arguments.jobs} jobs")
    failures = 0
    print("variant corner " + " ".join(FIGURES))
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for name, corner, figures, error in pool.map(job, jobs):
            if error:
                print(f"driver_sizing: error: {name} at {corner}: {error}", file=sys.stderr)
                failures += 1
                continue
            print(f"{name!r} {corner} " + " ".join(f"{figures[key]:.3g}" for key in FIGURES))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
