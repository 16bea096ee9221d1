# Pocket sizes of the sizing sweep against the drawn pockets

import re
from pathlib import Path

import pytest

from pokick import driver_sizing, pockets

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/bsdrv_4.gds"
SCHEMATIC = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"
TOLERANCE = 0.005


@pytest.fixture(scope="module")
def drawn():
    if not LAYOUT.exists():
        pytest.fail(f"{LAYOUT} is not built: run make build/gds/bsdrv_4.gds")
    found = pockets.drawn(LAYOUT, "bsdrv_4")
    print(f"drawn isolbox {found['p'].element()}, N pocket {found['n'].element()}")
    return found


def capacitor_length(device):
    found = re.search(rf"^{device} .*\bl=([0-9.]+)u", SCHEMATIC.read_text(), re.M)
    assert found, f"no {device} in the schematic"
    return float(found[1])


# Hold the sizing sweep's pocket rule to the drawn pockets
def test_sizing_pockets_follow_the_drawing(drawn):
    lengths = {"p": capacitor_length("MCP") + driver_sizing.P_POCKET_BESIDE,
               "n": capacitor_length("MCN") + driver_sizing.N_POCKET_BESIDE}
    print(f"sizing rule: P pocket {lengths['p']:.3f} um, N pocket {lengths['n']:.3f} um long")
    assert lengths["p"] == pytest.approx(drawn["p"].length, abs=TOLERANCE)
    assert lengths["n"] == pytest.approx(drawn["n"].length, abs=TOLERANCE)
    assert driver_sizing.P_POCKET_WIDTH == pytest.approx(drawn["p"].width, abs=TOLERANCE)
    assert driver_sizing.N_POCKET_WIDTH == pytest.approx(drawn["n"].width, abs=TOLERANCE)
