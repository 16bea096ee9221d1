# Own netlist of bsdrv_4 and its pocket junction capacitors

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from pokick import datasheet, own_netlist, pockets, spice
from pokick.own_netlist import OwnNetlistError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/boot15.toml"
CELL = "bsdrv_4"
LAYOUT = ROOT / "build/gds/bsdrv_4.gds"
OWN = ROOT / "build/own/bsdrv_4.spice"
FIGURES = OWN.with_suffix(".json")
WORK = ROOT / "build/own/bsdrv_4"
HAND_AGREEMENT = 0.10

MAGIC = """* bsdrv_4, extracted by Magic
.subckt bsdrv_4 A Y VDD VSS
X0 VSS nn Y VSS sg13_hv_nmos w=1u l=0.6u
X1 p inb p p sg13_hv_nmos w=3.32u l=7.8u
X2 n inb n n sg13_hv_pmos w=2.22u l=7.66u
Cw0 inb VDD 1f
.ends
"""


# Depletion charge of one graded junction element, from zero to a reverse bias, in C per unit size
def depletion_charge(cj, vj, mj, reverse):
    return cj * vj / (1 - mj) * ((1 + reverse / vj) ** (1 - mj) - 1)


def average_capacitance(cj, vj, mj, first, second):
    return (depletion_charge(cj, vj, mj, second) - depletion_charge(cj, vj, mj, first)) / (second - first)


# Hand calculation from the kit's diode models

def isolbox_hand(length, width, reverse):
    """dpwdnw, the isolbox's p-well to its ring: dincaparea, over the p-well's area and sidewall.

    The model takes its area as (w - 2.1 um)(l - 2.1 um) and its sidewall as the outer
    perimeter less 8 times 1.05 um, and dincaparea's sidewall as that less 3 um.
    """
    area = (width - 2.1) * (length - 2.1)
    sidewall = 2 * (width + length) - 8 * 1.05 - 3
    return (area * average_capacitance(967.2e-18, 0.7312, 0.3436, *reverse)
            + sidewall * average_capacitance(436e-18, 0.7036, 0.3234, *reverse))


def nwell_hand(length, width, reverse):
    """ddnwpsub, an NWell to the substrate: doutcaparea's area and perimeter, and doutcapcorner's fixed 14.4 um.

    Both elements take xd = 0, where doutcaparea's sidewall is 471.3 aF/um with mjsw
    0.2843 and php 0.6372, and doutcapcorner's is 389.8 aF/um with mjsw 0.3029 and php 0.51.
    """
    area = width * length
    perimeter = 2 * (width + length)
    return (area * average_capacitance(70.13e-18, 0.3357, 0.3874, *reverse)
            + perimeter * average_capacitance(471.3008e-18, 0.6372219, 0.2842892, *reverse)
            + 14.4 * average_capacitance(389.8354e-18, 0.51, 0.3029153, *reverse))


@pytest.fixture(scope="module")
def built():
    for path in (LAYOUT, OWN, FIGURES):
        if not path.exists():
            pytest.fail(f"{path} is not built: run make build/own/bsdrv_4.spice")
    figures = json.loads(FIGURES.read_text())
    values = {}
    for name, side in (("CJP", "p"), ("CJN", "n")):
        found = re.findall(rf"^{name} (\S+) (\S+) (\S+)$", OWN.read_text(), re.M)
        assert len(found) == 1, f"{len(found)} {name} lines in {OWN}"
        values[side] = found[0]
    return figures, values


def sizes(text):
    return {key: float(value) for key, value in re.findall(r"(\w)=([0-9.]+)u", text)}


def test_capacitors_sit_on_the_boosted_nodes(built):
    _, values = built
    assert values["p"][:2] == ("p", "VDD")
    assert values["n"][:2] == ("n", "VSS")


def test_pockets_are_the_drawn_ones(built):
    figures, _ = built
    drawn = pockets.drawn(LAYOUT, CELL)
    print(f"drawn {drawn}, own netlist {figures['pockets']}")
    assert figures["pockets"] == {side: drawn[side].element() for side in ("p", "n")}


def test_cjp_against_the_hand_calculation(built):
    figures, values = built
    low, high = figures["swing_v"]["p"]
    reverse = (figures["vdd"] - high, figures["vdd"] - low)
    size = sizes(figures["pockets"]["p"])
    hand = isolbox_hand(size["l"], size["w"], reverse)
    value = float(values["p"][2])
    print(f"CJP {value * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF over {reverse[0]:.3f} V to {reverse[1]:.3f} V reverse")
    assert value == pytest.approx(hand, rel=HAND_AGREEMENT)

    # Check that the drawn area alone would not pass, which is the error of design review finding K4
    naive = size["l"] * size["w"] * average_capacitance(967.2e-18, 0.7312, 0.3436, *reverse)
    print(f"CJP from the drawn area alone {naive * 1e15:.2f} fF")
    assert naive > hand * (1 + HAND_AGREEMENT)


def test_cjn_against_the_hand_calculation(built):
    figures, values = built
    low, high = figures["swing_v"]["n"]
    size = sizes(figures["pockets"]["n"])
    hand = nwell_hand(size["l"], size["w"], (low, high))
    value = float(values["n"][2])
    print(f"CJN {value * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF over {low:.3f} V to {high:.3f} V reverse")
    assert value == pytest.approx(hand, rel=HAND_AGREEMENT)

    # Check that leaving out the corner element would not pass
    without_corner = hand - 14.4 * average_capacitance(389.8354e-18, 0.51, 0.3029153, low, high)
    assert without_corner < hand * (1 - HAND_AGREEMENT)


def test_swings_are_the_settled_boosts(built):
    figures, _ = built
    p_low, p_high = figures["swing_v"]["p"]
    n_low, n_high = figures["swing_v"]["n"]
    print(f"P {p_low:.3f} to {p_high:.3f} V, N {n_low:.3f} to {n_high:.3f} V at {figures['vdd']} V")
    assert abs(p_high) < 0.01 and p_low < -0.3
    assert abs(n_low - figures["vdd"]) < 0.01 and n_high > figures["vdd"] + 0.3


# Second simulation

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_own_netlist_matches_the_kit_elements(corner):
    if not (WORK / "magic" / f"{CELL}.spice").exists():
        pytest.fail("Magic's netlist is not built: run make build/own/bsdrv_4.spice")
    results = own_netlist.compare(CONFIG, CELL, LAYOUT, WORK, OWN, [corner])
    for line in own_netlist.compare_lines(results):
        print(line)
    with_elements, own, found = results[corner]
    for figure in ("rise_ns", "fall_ns"):
        assert own[figure] == pytest.approx(with_elements[figure], rel=own_netlist.DELAY_AGREEMENT)
    for figure in ("p_k", "n_k"):
        assert own[figure] == pytest.approx(with_elements[figure], abs=own_netlist.K_AGREEMENT)
    assert all(within for _, within in found.values())

    # Hold the droop with the kit's elements to the row, since CJP and CJN carry no reverse leakage
    limit = own_netlist.droop_limit(CONFIG)
    print(f"droop with the kit's elements {with_elements['droop_mv_per_us']:.3g} mV/us, on the own netlist "
          f"{own['droop_mv_per_us']:.3g} mV/us, row at most {limit:g}")
    assert with_elements["droop_mv_per_us"] <= limit

    # Hold the datasheet's droop with the kit's elements to this run
    datasheet_corner, datasheet_droop = datasheet.JUNCTION_DROOP[CELL]
    if corner == datasheet_corner:
        print(f"datasheet gives {datasheet_droop:.2f} mV/us at {corner}")
        assert f"{with_elements['droop_mv_per_us']:.2f}" == f"{datasheet_droop:.2f}"


def test_droop_limit_is_the_rows(tmp_path):
    assert own_netlist.droop_limit(CONFIG) == 5


@pytest.mark.parametrize("row, message", [
    ("", "0 \\[\\[spec\\]\\] rows named bsdrv_4_droop"),
    ('[[spec]]\nname = "bsdrv_4_droop"\nfigure = "drivers.bsdrv_4_droop_mv_per_us"\nmax = "5"\n', "no numeric max"),
    ('[[spec]]\nname = "bsdrv_4_droop"\nfigure = "drivers.bsdrv_4_droop_mv_per_us"\nmin = 1\n', "no numeric max"),
    ('[[spec]]\nname = "bsdrv_4_droop"\nfigure = "drivers.other"\nmax = 5\n', "judges drivers.other"),
])
def test_droop_limit_refuses_a_garbled_row(tmp_path, row, message):
    config = tmp_path / "config.toml"
    config.write_text(row)
    with pytest.raises(OwnNetlistError, match=message):
        own_netlist.droop_limit(config)


def test_bench_deck_adds_elements_to_every_instance():
    sizes_drawn = {"p": pockets.Pocket(14.29, 6.66), "n": pockets.Pocket(12.51, 3.46)}
    deck = own_netlist.bench_deck(["* header"], ["cells.spice"], ["xbsdrv_4", "xbsdrv_4_high"], sizes_drawn)
    for label in ("bsdrv_4", "bsdrv_4_high"):
        assert f"xppocket_{label} x{label}.p vdd_{label} 0 isolbox l=14.290u w=6.660u" in deck
        assert f"xnpocket_{label} x{label}.n 0 ddnwpsub l=12.510u w=3.460u" in deck
    assert deck.index("xnpocket_bsdrv_4_high") < deck.index(".control")
    bare = own_netlist.bench_deck(["* header"], ["cells.spice"], ["xbsdrv_4"], None)
    elements = [line for line in bare.splitlines() if not line.startswith("*")]
    assert not [line for line in elements if "isolbox" in line or "ddnwpsub" in line]


# Agreement bounds

@pytest.mark.parametrize("own_rise, own_k, within", [
    (1.0299, 0.6199, (True, True)),
    (0.9701, 0.5801, (True, True)),
    (1.0301, 0.6199, (False, True)),
    (0.9699, 0.6199, (False, True)),
    (1.0, 0.6201, (True, False)),
    (1.0, 0.5799, (True, False)),
])
def test_agreement_bounds(own_rise, own_k, within):
    reference = {"rise_ns": 1.0, "fall_ns": 1.0, "p_k": 0.6, "n_k": 0.6}
    found = own_netlist.agreement(reference, dict(reference, rise_ns=own_rise, p_k=own_k))
    print(found)
    assert (found["rise_ns"][1], found["p_k"][1]) == within
    assert found["fall_ns"][1] and found["n_k"][1]


# Swing and charge

@pytest.mark.parametrize("p_levels, n_levels", [((0.0, -0.7), (2.3, 1.5)), ((-0.7, 0.0), (1.5, 2.3))])
def test_swings_sort_each_node_either_way(p_levels, n_levels):
    time = [0.0, 119.5e-9, 120e-9, 169.5e-9, 170e-9, 220e-9]

    def wave(first, second):
        return [first, first, second, second, first, first]

    waves = {"time": time, "v(xdriver.p)": wave(*p_levels), "v(xdriver.n)": wave(*n_levels)}
    found = own_netlist.swings(waves)
    print(found)
    assert found["p"] == [pytest.approx(-0.7), pytest.approx(0.0)]
    assert found["n"] == [pytest.approx(1.5), pytest.approx(2.3)]


def charge_waves(current):
    time = [index * 1e-9 for index in range(102)]
    return {"time": time, "i(vjp)": [-current] * len(time), "i(vjn)": [-current] * len(time)}


def test_capacitance_is_charge_over_swing():
    found = own_netlist.capacitances(charge_waves(1e-6), {"p": [-0.5, 0.0], "n": [1.5, 2.5]})
    print(found)
    assert found["p"] == pytest.approx(1e-6 * 100e-9 / 0.5, rel=1e-3)
    assert found["n"] == pytest.approx(1e-6 * 100e-9 / 1.0, rel=1e-3)


def test_capacitance_refuses_a_swing_under_one_millivolt():
    with pytest.raises(OwnNetlistError, match="under 1 mV"):
        own_netlist.capacitances(charge_waves(1e-6), {"p": [-0.0009, 0.0], "n": [1.5, 2.5]})


def test_capacitance_refuses_no_charge():
    with pytest.raises(OwnNetlistError, match="takes no charge"):
        own_netlist.capacitances(charge_waves(0.0), {"p": [-0.5, 0.0], "n": [1.5, 2.5]})


def test_charge_deck_sweeps_each_junction_from_its_precharge():
    sizes_drawn = {"p": pockets.Pocket(14.29, 6.66), "n": pockets.Pocket(12.51, 3.46)}
    deck = own_netlist.charge_deck(["* header"], sizes_drawn, {"p": [-0.7, 0.0], "n": [1.5, 2.3]}, 1.5)
    print(deck)
    assert "vjp jp 0 pwl(0 0 1n 0 101n -0.7)" in deck
    assert "vjn jn 0 pwl(0 1.5 1n 1.5 101n 2.3)" in deck
    assert "xjp jp ring dpwdnw l=14.290u w=6.660u" in deck
    assert "xjn jn 0 ddnwpsub l=12.510u w=3.460u" in deck
    assert "vring ring 0 1.5" in deck


# Netlist text

REPORT = {"pockets": {"p": "l=14.290u w=6.660u", "n": "l=12.510u w=3.460u"},
          "swing_v": {"p": [-0.7, 0.0], "n": [1.5, 2.3]}}


def test_own_text_adds_both_capacitors_inside_the_subcircuit(tmp_path):
    magic = tmp_path / "bsdrv_4.spice"
    magic.write_text(MAGIC)
    text = own_netlist.own_text(magic, CELL, {"p": 43.6e-15, "n": 15.2e-15}, REPORT)
    print(text)
    lines = text.splitlines()
    assert lines.index("CJP p VDD 4.36e-14") < lines.index(".ends")
    assert lines.index("CJN n VSS 1.52e-14") < lines.index(".ends")
    assert lines[0].startswith("* bsdrv_4 with its pocket junctions, written by")


@pytest.mark.parametrize("change, message", [
    (("X1 p inb p p", "X1 q inb q q"), "no net p for CJP"),
    (("X2 n inb n n", "X2 m inb m m"), "no net n for CJN"),
    ((".subckt bsdrv_4", ".subckt other"), "not one subcircuit"),
    ((".ends", ".ends\n.ends"), "not one subcircuit"),
])
def test_own_text_refuses_a_garbled_netlist(tmp_path, change, message):
    magic = tmp_path / "bsdrv_4.spice"
    magic.write_text(MAGIC.replace(*change))
    with pytest.raises(OwnNetlistError, match=message):
        own_netlist.own_text(magic, CELL, {"p": 43.6e-15, "n": 15.2e-15}, REPORT)


# Missing and garbled inputs

def test_missing_layout_fails_the_step(tmp_path):
    with pytest.raises(OwnNetlistError, match="no such file"):
        own_netlist.build(CONFIG, CELL, tmp_path / "bsdrv_4.gds", tmp_path / "work", tmp_path / "own.spice")
    assert not (tmp_path / "own.spice").exists()


def test_garbled_layout_fails_the_step(tmp_path):
    layout = tmp_path / "bsdrv_4.gds"
    layout.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(OwnNetlistError, match="unreadable GDS"):
        own_netlist.build(CONFIG, CELL, layout, tmp_path / "work", tmp_path / "own.spice")


def test_missing_models_fail_the_step(tmp_path, monkeypatch):
    if not LAYOUT.exists():
        pytest.fail(f"{LAYOUT} is not built")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OwnNetlistError, match="no such folder"):
        own_netlist.build(CONFIG, CELL, LAYOUT, tmp_path / "work", tmp_path / "own.spice")
    assert not (tmp_path / "own.spice").exists()


def test_garbled_diode_model_fails_the_charge_run(tmp_path, monkeypatch):
    kit = Path(spice.models_folder()).parents[3]
    copy = tmp_path / "kit"
    models = copy / spice.MODELS
    shutil.copytree(spice.models_folder(), models)
    shutil.copy(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", copy / "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    text = (models / "diodes.lib").read_text()
    (models / "diodes.lib").write_text(text.replace(".subckt dpwdnw isosub NWell", ".subckt dpwdnw isosub", 1))
    monkeypatch.setenv("PDK_ROOT", str(copy))
    header = spice.kit_header("tt", {"process": "tt", "vdd": 1.5, "temp": 25})
    sizes_drawn = {"p": pockets.Pocket(14.29, 6.66), "n": pockets.Pocket(12.51, 3.46)}
    deck = own_netlist.charge_deck(header, sizes_drawn, {"p": [-0.7, 0.0], "n": [1.5, 2.3]}, 1.5)
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run_ngspice(tmp_path / "charge", deck)


def test_layout_without_an_isolbox_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(31, 0)).insert(db.Box(1000, 1000, 4000, 6000))
    path = tmp_path / "bsdrv_4.gds"
    layout.write(str(path))
    with pytest.raises(pockets.PocketError, match="0 isolbox markers"):
        pockets.drawn(path, CELL)


# A stray text file, a layout of another cell, and one whose top cell is not named after its file
@pytest.mark.parametrize("top, message", [
    (None, "not a GDS file"),
    ("other", "no cell bsdrv_4"),
    (CELL, "top cell is bsdrv_4, expected other"),
])
def test_layout_that_is_not_the_cell_fails(tmp_path, top, message):
    import klayout.db as db

    path = tmp_path / "other.gds"
    if top is None:
        path.write_text("not a stream\n")
    else:
        layout = db.Layout()
        layout.create_cell(top)
        layout.write(str(path))
    print(f"reading {path.name} with top cell {top}, expecting {message!r}")
    with pytest.raises(pockets.PocketError, match=message):
        pockets.drawn(path, CELL)


def test_layout_with_two_n_pockets_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 40000, 7560))
    cell.shapes(layout.layer(99, 31)).insert(db.Box(20000, 0, 30000, 7560))
    for left in (2000, 8000):
        cell.shapes(layout.layer(31, 0)).insert(db.Box(left, 1000, left + 3000, 5000))
    path = tmp_path / "bsdrv_4.gds"
    layout.write(str(path))
    with pytest.raises(pockets.PocketError, match="2 NWell islands"):
        pockets.drawn(path, CELL)
