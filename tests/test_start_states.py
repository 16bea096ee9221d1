# Characterisation of bootstrapped arcs from both start states

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import schematic_cells
from pokick import characterise, measure
from pokick.characterise import CharacteriseError
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BOOT15 = {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 25}
NODESET = {"low": {"p": 0, "pp": 1, "n": 1, "nn": 1}, "high": {"p": 0, "pp": 0, "n": 1, "nn": 0}}
PORTS = ["A", "Y", "VDD", "VSS"]


# Decks

def test_deck_adds_a_copy_that_starts_low():
    deck = characterise.timing_deck("bsdrv_4", BOOT15, "/x/bsdrv_4.spice", PORTS, "A", "Y", 0.1, [0.01, 0.02], 60,
                                    NODESET)
    lines = deck.splitlines()
    print(deck)
    assert "vin1 a1 0 pwl(0 1.5 0.2n 1.5 0.366667n 0 60.3667n 0 60.5333n 1.5)" in lines
    assert ".nodeset v(x1.n)=1.5 v(x1.nn)=0 v(x1.p)=0 v(x1.pp)=0" in lines
    assert "vin1_low a1_low 0 pwl(0 0 0.2n 0 0.366667n 1.5 60.3667n 1.5 60.5333n 0)" in lines
    assert "x1_low a1_low y1_low vdd1_low 0 bsdrv_4" in lines
    assert "cload1_low y1_low 0 0.02p" in lines
    assert ".nodeset v(x1_low.n)=1.5 v(x1_low.nn)=1.5 v(x1_low.p)=0 v(x1_low.pp)=1.5" in lines
    assert "v(a1_low) v(y1_low) i(vin1_low) i(vdd1_low)" in deck

    # Stop each copy after its second edge has settled
    assert ".tran 1p 121.033n 0 50p" in lines


def test_deck_without_a_nodeset_has_no_copy():
    deck = characterise.timing_deck("inv_1", BOOT15, "/x/inv_1.spice", PORTS, "A", "Y", 0.1, [0.01], 60)
    assert "_low" not in deck


# Measurement of both start states on an ideal buffer

def buffer_waves(slew_ns, settle_ns, delays, stuck=None):
    """An ideal buffer: the output switches in 0.1 ns, a set delay after the input's midpoint.

    delays names the delay in ns of each input edge: the high copy's first fall and
    the rise after it, and the low copy's first rise and the fall after it.
    """
    vdd = BOOT15["vdd"]
    ramp, first, rise, fall, _ = characterise.edges(slew_ns, settle_ns)

    def copy(start_level, steps):
        points, source, target = [0.0], [start_level], [start_level]
        for start, level, delay in steps:
            switch = start + ramp / 2 + delay
            points += [start, start + ramp, switch - 0.05, switch + 0.05]
            source += [source[-1], level, level, level]
            target += [target[-1], target[-1], target[-1], level]
        return points + [fall + 0.5], source + [source[-1]], target + [target[-1]]

    high = copy(vdd, [(first, 0.0, delays["first_fall"]), (rise, vdd, delays["rise"])])
    low = copy(0.0, [(first, vdd, delays["first_rise"]), (rise, 0.0, delays["fall"])])
    times = sorted(set(high[0] + low[0]))
    waves = {"time": [moment * 1e-9 for moment in times]}
    for name, (points, source, target) in (("0", high), ("0_low", low)):
        waves[f"v(a{name})"] = [measure.value_at(points, source, moment) for moment in times]
        waves[f"v(y{name})"] = [measure.value_at(points, target, moment) for moment in times]
        waves[f"i(vin{name})"] = [0.0] * len(times)
        waves[f"i(vdd{name})"] = [0.0] * len(times)
    if stuck:
        waves[stuck] = [waves[stuck][0]] * len(times)
    return waves


DELAYS = {"first_fall": 0.45, "rise": 0.3, "fall": 0.35, "first_rise": 0.4}


def test_hand_check_of_both_start_states():
    waves = buffer_waves(0.1, 5, DELAYS)
    point = characterise.measure_timing(waves, BOOT15, 0.1, [0.01], 5, "positive_unate", first_edges=True)[0]
    print({key: value for key, value in point.items() if isinstance(value, dict)})
    assert point["rise"]["delay_ns"] == pytest.approx(0.3, abs=1e-6)
    assert point["fall"]["delay_ns"] == pytest.approx(0.35, abs=1e-6)
    assert point["rise_from_dc"]["delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert point["fall_from_dc"]["delay_ns"] == pytest.approx(0.45, abs=1e-6)
    assert point["rise_from_dc"]["slew_ns"] == pytest.approx(0.06, abs=1e-6)
    assert point["rise"]["input_after"] == "rise" and point["fall"]["input_after"] == "fall"


# An inverting cell takes each first edge under the opposite output edge
def test_hand_check_of_an_inverting_cell():
    vdd = BOOT15["vdd"]
    waves = buffer_waves(0.1, 5, DELAYS)
    for name in ("0", "0_low"):
        waves[f"v(y{name})"] = [vdd - value for value in waves[f"v(y{name})"]]
    point = characterise.measure_timing(waves, BOOT15, 0.1, [0.01], 5, "negative_unate", first_edges=True)[0]
    assert point["fall_from_dc"]["delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert point["rise_from_dc"]["delay_ns"] == pytest.approx(0.45, abs=1e-6)
    assert point["fall"]["delay_ns"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("vector", ["v(a0_low)", "v(y0_low)", "i(vdd0_low)"])
def test_missing_copy_that_starts_low(vector):
    waves = buffer_waves(0.1, 5, DELAYS)
    del waves[vector]
    with pytest.raises(MeasureError, match=re.escape(f"no {vector}")):
        characterise.measure_timing(waves, BOOT15, 0.1, [0.01], 5, "positive_unate", first_edges=True)


def test_copy_that_starts_low_and_never_rises():
    waves = buffer_waves(0.1, 5, DELAYS, stuck="v(y0_low)")
    with pytest.raises(MeasureError, match="not within"):
        characterise.measure_timing(waves, BOOT15, 0.1, [0.01], 5, "positive_unate", first_edges=True)


def test_garbled_waves_of_the_copy_fail(tmp_path):
    waves = buffer_waves(0.1, 5, DELAYS)
    names = list(waves)
    lines = [" ".join(names)]
    lines += [" ".join(f"{waves[name][row]:.12e}" for name in names) for row in range(len(waves["time"]))]
    column = names.index("v(y0_low)")
    fields = lines[5].split()
    fields[column] = "0.7e-0x"
    lines[5] = " ".join(fields)
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(path)


# Pick of the slower state

def bootstrapped_point(settled, from_dc):
    """A grid point whose delay and slew after an opposite edge and from the DC state are given in ns."""
    point = {"input_rise_pf": 0.03, "input_fall_pf": 0.03}
    for edge in ("rise", "fall"):
        after = "rise" if edge == "rise" else "fall"
        point[edge] = {"delay_ns": settled[edge], "slew_ns": settled[edge] / 2, "energy_pj": 0.5,
                       "window_ns": 60.0, "input_after": after}
        point[f"{edge}_from_dc"] = {"delay_ns": from_dc[edge], "slew_ns": from_dc[edge] / 2}
    return point


def assembled(points, nodeset=NODESET):
    cell = {"function": {"Y": "A"}, "loads_pf": [0.01], "footprint": "buf"}
    if nodeset:
        cell["nodeset"] = nodeset
    grid = {"slews_ns": [0.1], "settle_ns": 60}
    results = [({"kind": "leakage", "cell": "bsdrv_4", "corner": BOOT15, "pin": "A"}, [1.0, 1.0]),
               ({"kind": "timing", "cell": "bsdrv_4", "corner": BOOT15, "pin": "A", "slew_index": 0}, points)]
    return characterise.assemble({"bsdrv_4": cell}, grid, BOOT15, ROOT / "build/gds", ROOT / "build/extracted",
                                 results)[0]


@pytest.mark.parametrize("settled, from_dc", [
    ({"rise": 1.0, "fall": 2.0}, {"rise": 1.5, "fall": 1.5}),
    ({"rise": 1.5, "fall": 1.5}, {"rise": 1.0, "fall": 2.0}),
])
def test_tables_take_the_slower_state_in_both_orders(settled, from_dc):
    entry = assembled([bootstrapped_point(settled, from_dc)])
    tables = entry["tables"]
    print({name: table[0][0] for name, table in tables.items()})
    assert tables["cell_rise"][0][0] == 1.5
    assert tables["cell_fall"][0][0] == 2.0
    assert tables["rise_transition"][0][0] == 0.75
    assert tables["fall_transition"][0][0] == 1.0

    # Keep the energy of the edge after an opposite edge, less the leakage over its window
    assert tables["rise_power"][0][0] == pytest.approx(0.5 - 1.0 * 60e-9)


def test_slower_in_both_orders():
    assert characterise.slower(1.2, 1.3) == 1.3
    assert characterise.slower(1.3, 1.2) == 1.3


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_state_of_a_bootstrapped_cell_fails(edge):
    point = bootstrapped_point({"rise": 1.0, "fall": 1.0}, {"rise": 1.1, "fall": 1.1})
    del point[f"{edge}_from_dc"]
    with pytest.raises(CharacteriseError, match=f"no {edge} from the DC state"):
        assembled([point])


def test_cell_without_a_nodeset_keeps_its_one_state():
    point = bootstrapped_point({"rise": 1.0, "fall": 1.0}, {"rise": 2.0, "fall": 2.0})
    entry = assembled([point], nodeset=None)
    assert entry["tables"]["cell_rise"][0][0] == 1.0


# Second simulation: the first edges of bsdrv_4's schematic against ngspice's own measure

SLEW_NS = 0.05
LOAD_PF = 1.2
CHECK_DECK = """* bsdrv_4 first edges, measured by ngspice
.lib cornerMOShv.lib mos_tt
.temp 25
.include cells.spice
vdd vdd 0 1.5
vlow low 0 pwl(0 0 1n 0 {end}n 1.5)
xlow low ylow vdd 0 bsdrv_4
clow ylow 0 {load}p
vhigh high 0 pwl(0 1.5 1n 1.5 {end}n 0)
xhigh high yhigh vdd 0 bsdrv_4
chigh yhigh 0 {load}p
.nodeset v(xlow.p)=0 v(xlow.pp)=1.5 v(xlow.n)=1.5 v(xlow.nn)=1.5
.nodeset v(xhigh.p)=0 v(xhigh.pp)=0 v(xhigh.n)=1.5 v(xhigh.nn)=0
.option reltol=1e-4
.tran 1p 20n 0 5p
.meas tran first_rise trig v(low) val=0.75 rise=1 targ v(ylow) val=0.75 rise=1
.meas tran first_fall trig v(high) val=0.75 fall=1 targ v(yhigh) val=0.75 fall=1
.end
"""


@pytest.fixture(scope="module")
def first_edges(tmp_path_factory):
    """The characteriser's point at one slew and load, and ngspice's own measure of the first edges."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("first_edges")
    schematic_cells(folder)
    _, cells = characterise.read_cells(ROOT / "cells/boot15.toml")
    job = {"cell": "bsdrv_4", "corner": BOOT15, "netlist": str(folder / "cells.spice"), "ports": PORTS, "pin": "A",
           "output": "Y", "nodeset": cells["bsdrv_4"]["nodeset"], "folder": str(folder / "characterise"),
           "slew_ns": SLEW_NS, "loads_pf": [LOAD_PF], "settle_ns": 60, "sense": "positive_unate"}
    print(f"running the characteriser's deck in {job['folder']}")
    point = characterise.timing_job(job)[0]

    deck = CHECK_DECK.format(end=1 + SLEW_NS / 0.6, load=LOAD_PF)
    (folder / "check.sp").write_text(deck)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    print(f"running ngspice's own measure in {folder}")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    checked = {}
    for name in ("first_rise", "first_fall"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"ngspice printed no {name}"
        checked[name] = float(match[1]) * 1e9
    return point, checked


# Hold each first edge to ngspice's within 0.2%, where the two first edges and the settled
# one lie more than 1% apart, so that a swapped edge or a swapped state fails
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_edge_against_ngspice(first_edges, edge):
    point, checked = first_edges
    ours = point[f"{edge}_from_dc"]["delay_ns"]
    theirs = checked[f"first_{edge}"]
    other = checked["first_fall" if edge == "rise" else "first_rise"]
    settled = point[edge]["delay_ns"]
    print(f"bsdrv_4 first {edge} at {SLEW_NS} ns, {LOAD_PF} pF: characteriser {ours:.4f} ns, ngspice {theirs:.4f} ns; "
          f"the other first edge {other:.4f} ns, the settled {edge} {settled:.4f} ns")
    assert abs(other - theirs) > 0.01 * theirs
    assert abs(settled - theirs) > 0.01 * theirs
    assert ours == pytest.approx(theirs, rel=0.002)
