# Shared fixtures

import os
import re
import shutil
from pathlib import Path

import pytest

from pokick import driver_sizing, spice

ROOT = Path(__file__).resolve().parent.parent
DRIVER_BENCH_VDD = 1.5

# ngspice's own measurements of the last periodic edges and the first ones, beside the post script's
CHECK_LINES = [
    "meas tran check_rise trig v(a) val={half} rise=4 targ v(y_bsdrv_4) val={half} rise=4",
    "meas tran check_fall trig v(a) val={half} fall=4 targ v(y_bsdrv_4) val={half} fall=4",
    "meas tran check_first_rise trig v(a) val={half} rise=1 targ v(y_bsdrv_4) val={half} rise=1",
    "meas tran check_first_fall trig v(a_high) val={half} fall=1 targ v(y_bsdrv_4_high) val={half} fall=1",
    "meas tran check_cap_rise trig v(a) val={half} rise=4 targ v(xload_bsdrv_4.far) val={half} rise=4",
    "meas tran check_cap_fall trig v(a) val={half} fall=4 targ v(xload_bsdrv_4.far) val={half} fall=4",
]
BENCH_CELLS = ["bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16"]


def schematic_cells(folder):
    """The project's CDL as signoff's schematic netlist writes it, with rcload at its stated values."""
    lines = []
    for cell in BENCH_CELLS:
        text = (ROOT / f"cells/{cell}/{cell}.cdl").read_text()
        lines += [re.sub(r"^M", "XM", line) for line in text.splitlines()]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n" + driver_sizing.STATED_LOAD)


@pytest.fixture(scope="session")
def driver_bench(tmp_path_factory):
    """Folder of one run of benches/drivers.sp on the schematics at tt, with rcload at its stated values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("drivers")
    schematic_cells(folder)
    bench = ROOT / "benches/drivers.sp"
    deck = bench.read_text().splitlines()
    header = [".lib cornerMOShv.lib mos_tt", ".lib cornerDIO.lib dio_tt", ".lib cornerCAP.lib cap_typ",
              ".temp 25", f".param vdd={DRIVER_BENCH_VDD}", ".include cells.spice"]
    checks = [line.format(half=DRIVER_BENCH_VDD / 2) for line in CHECK_LINES]
    end = deck.index(".endc")
    (folder / "run.sp").write_text("\n".join(deck[:1] + header + deck[1:end] + checks + deck[end:]) + "\n")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    print(f"running the driver bench in {folder}")
    status = os.system(f"cd {folder} && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1")
    assert status == 0, f"ngspice failed, see {folder}/run.log"
    return folder
