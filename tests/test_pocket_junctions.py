# Pocket junctions against the drawn pockets

import re
from pathlib import Path

import klayout.db as db
import pytest

from pokick import driver_sizing

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/bsdrv_4.gds"
BENCH = ROOT / "benches/drivers.sp"
SCHEMATIC = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"
NWELL = (31, 0)
ISOLBOX_MARKER = (99, 31)
TOLERANCE = 0.005


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn():
    """Outer sizes of the drawn isolbox and N pocket, as (length, width) in um."""
    if not LAYOUT.exists():
        pytest.fail(f"{LAYOUT} is not built: run make build/gds/bsdrv_4.gds")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    cell = layout.cell("bsdrv_4")
    outline = cell.dbbox()

    # Take the isolbox's outline from its marker
    markers = list(region(layout, cell, ISOLBOX_MARKER).each())
    assert len(markers) == 1, f"{len(markers)} isolbox markers in bsdrv_4"
    isolbox = markers[0].to_dtype(layout.dbu).bbox()

    # Take the N pocket as the one NWell island that meets no cell side and not the VDD edge
    islands = [polygon.to_dtype(layout.dbu).bbox() for polygon in region(layout, cell, NWELL).each()]
    islands = [box for box in islands
               if box.left > outline.left and box.right < outline.right and box.top < outline.top]
    assert len(islands) == 1, f"{len(islands)} NWell islands in bsdrv_4"
    pocket = islands[0]
    sizes = {"p": (isolbox.width(), isolbox.height()), "n": (pocket.width(), pocket.height())}
    print(f"drawn isolbox {sizes['p'][0]:.3f} x {sizes['p'][1]:.3f} um, N pocket {sizes['n'][0]:.3f} x {sizes['n'][1]:.3f} um")
    return sizes


def bench_element(name, model):
    line = [line for line in BENCH.read_text().splitlines() if line.startswith(f"{name} ")]
    assert len(line) == 1, f"{len(line)} {name} lines in {BENCH.name}"
    words = line[0].split()
    assert model in words, f"{name} is not a {model}"
    values = dict(re.fullmatch(r"(\w+)=([0-9.]+)u", word).groups() for word in words if "=" in word)
    return float(values["l"]), float(values["w"])


def capacitor_length(device):
    found = re.search(rf"^{device} .*\bl=([0-9.]+)u", SCHEMATIC.read_text(), re.M)
    assert found, f"no {device} in the schematic"
    return float(found[1])


# Hold the bench's junction elements to the drawn pockets
def test_bench_isolbox_is_the_drawn_one(drawn):
    length, width = bench_element("xppocket_bsdrv_4", "isolbox")
    print(f"bench isolbox l={length} w={width}")
    assert length == pytest.approx(drawn["p"][0], abs=TOLERANCE)
    assert width == pytest.approx(drawn["p"][1], abs=TOLERANCE)


def test_bench_n_pocket_is_the_drawn_one(drawn):
    length, width = bench_element("xnpocket_bsdrv_4", "ddnwpsub")
    print(f"bench N pocket l={length} w={width}")
    assert length == pytest.approx(drawn["n"][0], abs=TOLERANCE)
    assert width == pytest.approx(drawn["n"][1], abs=TOLERANCE)


# Hold the sizing sweep's pocket rule to the drawn pockets
def test_sizing_pockets_follow_the_drawing(drawn):
    pockets = {"p": capacitor_length("MCP") + driver_sizing.P_POCKET_BESIDE,
               "n": capacitor_length("MCN") + driver_sizing.N_POCKET_BESIDE}
    print(f"sizing rule: P pocket {pockets['p']:.3f} um, N pocket {pockets['n']:.3f} um long")
    assert pockets["p"] == pytest.approx(drawn["p"][0], abs=TOLERANCE)
    assert pockets["n"] == pytest.approx(drawn["n"][0], abs=TOLERANCE)
    assert driver_sizing.P_POCKET_WIDTH == pytest.approx(drawn["p"][1], abs=TOLERANCE)
    assert driver_sizing.N_POCKET_WIDTH == pytest.approx(drawn["n"][1], abs=TOLERANCE)
