# rcload bench tests

import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from pokick import rcload
from pokick.rcload import RcloadError

ROOT = Path(__file__).resolve().parent.parent
HEADER = "frequency v(a) v(a) i(vin) i(vin)"
WIDTH = 0.3


# Impedance files

def write_impedance(path, frequency, impedance, header=HEADER):
    current = -1 / impedance
    path.write_text(f"{header}\n{frequency:.10e} 1.0 0.0 {current.real:.10e} {current.imag:.10e}\n")
    return path


def series(resistance, capacitance, frequency):
    return complex(resistance, -1 / (2 * math.pi * frequency * capacitance))


def test_series_load_is_recovered(tmp_path):
    path = write_impedance(tmp_path / "ac.txt", 1e6, series(1000, 1e-12, 1e6))
    frequency, impedance = rcload.read_impedance(path)
    resistance, capacitance = rcload.resistance_capacitance(frequency, impedance)
    print(f"recovered {resistance:.4f} ohm and {capacitance * 1e12:.6f} pF")
    assert resistance == pytest.approx(1000, rel=1e-6)
    assert capacitance == pytest.approx(1e-12, rel=1e-6)


def test_unequal_loads_stay_apart(tmp_path):
    measured = []
    for resistance, capacitance in [(500, 2e-12), (2000, 0.5e-12)]:
        path = write_impedance(tmp_path / f"ac_{resistance}.txt", 1e6, series(resistance, capacitance, 1e6))
        measured.append(rcload.resistance_capacitance(*rcload.read_impedance(path)))
    assert measured[0][0] == pytest.approx(500) and measured[0][1] == pytest.approx(2e-12)
    assert measured[1][0] == pytest.approx(2000) and measured[1][1] == pytest.approx(0.5e-12)


def test_current_through_the_source_is_reversed(tmp_path):
    path = tmp_path / "ac.txt"
    current = 1 / series(1000, 1e-12, 1e6)
    path.write_text(f"{HEADER}\n1e6 1.0 0.0 {current.real:.10e} {current.imag:.10e}\n")
    with pytest.raises(RcloadError, match="not capacitive"):
        rcload.resistance_capacitance(*rcload.read_impedance(path))


# Frequency limit on omega R C
def test_omega_rc_just_under_the_limit():
    frequency = 0.999 * rcload.MAX_OMEGA_RC / (2 * math.pi * 1000 * 1e-12)
    resistance, _ = rcload.resistance_capacitance(frequency, series(1000, 1e-12, frequency))
    assert resistance == pytest.approx(1000)


def test_omega_rc_just_over_the_limit():
    frequency = 1.001 * rcload.MAX_OMEGA_RC / (2 * math.pi * 1000 * 1e-12)
    with pytest.raises(RcloadError, match="lower frequency"):
        rcload.resistance_capacitance(frequency, series(1000, 1e-12, frequency))


# Hold the bound itself at 0.05, where the tests above follow the constant
@pytest.mark.parametrize("omega_rc, read", [(0.0495, True), (0.0505, False)])
def test_omega_rc_bound_is_five_hundredths(omega_rc, read):
    frequency = omega_rc / (2 * math.pi * 1000 * 1e-12)
    print(f"omega R C {omega_rc} at {frequency:.4g} Hz")
    if read:
        resistance, capacitance = rcload.resistance_capacitance(frequency, series(1000, 1e-12, frequency))
        assert resistance == pytest.approx(1000)
        assert capacitance == pytest.approx(1e-12)
    else:
        with pytest.raises(RcloadError, match="lower frequency"):
            rcload.resistance_capacitance(frequency, series(1000, 1e-12, frequency))


@pytest.mark.parametrize("frequency, impedance, message", [
    (0.0, complex(1000, -1e5), "not positive"),
    (-1e6, complex(1000, -1e5), "not positive"),
    (1e6, complex(1000, 1e5), "not capacitive"),
    (1e6, complex(-1, -1e5), "no positive resistance"),
    (1e6, complex(math.nan, -1e5), "not finite"),
    (math.inf, complex(1000, -1e5), "not finite"),
])
def test_impossible_impedance(frequency, impedance, message):
    with pytest.raises(RcloadError, match=message):
        rcload.resistance_capacitance(frequency, impedance)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    (f"{HEADER}\n", "1 lines"),
    (f"{HEADER}\n1e6 1 0 -1e-8 -6e-6\n2e6 1 0 -1e-8 -6e-6\n", "3 lines"),
    ("frequency v(a) i(vin)\n1e6 1 -1e-8\n", "header"),
    (f"{HEADER}\n1e6 1 0 -1e-8\n", "4 fields"),
    (f"{HEADER}\n1e6 1 0 -1e-8 x\n", "not a number"),
    (f"{HEADER}\n1e6 1 0 0 0\n", "no current"),
])
def test_garbled_impedance(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(RcloadError, match=message):
        rcload.read_impedance(path)


def test_missing_impedance(tmp_path):
    with pytest.raises(RcloadError, match="No such file"):
        rcload.read_impedance(tmp_path / "absent.txt")


# Layouts

def make_gds(folder, wire, labels=((0.15, 0.15),), mims=((10, 0, 20, 10),), cuts=1, name="rcload"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def layer(key):
        return layout.layer(*rcload.LAYERS[key])

    for box in wire:
        cell.shapes(layer("Metal2")).insert(db.DBox(*box))
    for x, y in labels:
        cell.shapes(layer("Metal2 label")).insert(db.DText("A", db.DTrans(db.DVector(x, y))))
    for mim in mims:
        cell.shapes(layer("MIM")).insert(mim if isinstance(mim, db.DPolygon) else db.DBox(*mim))
    for index, via in enumerate(rcload.VIA_OHM):
        for cut in range(cuts):
            left = 5 + 0.5 * cut
            cell.shapes(layer(via)).insert(db.DBox(left, 5 + index, left + 0.2, 5.2 + index))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


BAR = [(0, 0, WIDTH, 10 * WIDTH)]
ELL = [(0, 0, WIDTH, 2 * WIDTH), (0, WIDTH, 2 * WIDTH, 2 * WIDTH)]
# Three runs of 3 um, one wire width apart, joined at the top and then the bottom
SERPENTINE = [(0, 0, 0.3, 3), (0.6, 0, 0.9, 3), (1.2, 0, 1.5, 3), (0, 2.7, 0.9, 3), (0.6, 0, 1.5, 0.3)]


def test_straight_bar(tmp_path):
    wire = rcload.read_geometry(make_gds(tmp_path, BAR)).wire
    print(f"bar: {wire.squares:.4f} squares, {wire.width_um:.4f} um wide")
    assert wire.width_um == pytest.approx(WIDTH)
    assert wire.squares == pytest.approx(10)
    assert wire.bends == 0


def test_one_bend(tmp_path):
    wire = rcload.read_geometry(make_gds(tmp_path, ELL)).wire
    assert wire.bends == 1
    assert wire.squares == pytest.approx(2 + rcload.CORNER_SQUARES)


def test_serpentine(tmp_path):
    wire = rcload.read_geometry(make_gds(tmp_path, SERPENTINE)).wire
    centreline = 3 * 3.0 - 4 * 0.15 + 2 * 0.6
    assert wire.bends == 4
    assert wire.squares == pytest.approx(centreline / WIDTH - 4 * (1 - rcload.CORNER_SQUARES))
    assert wire.footprint_area_um2 == pytest.approx(1.5 * 3)
    assert wire.footprint_perimeter_um == pytest.approx(9)


# Insert a point halfway along the first run's outer side, where the merged region has none
def test_serpentine_with_a_collinear_vertex(tmp_path):
    layout = db.Layout()
    layout.read(str(make_gds(tmp_path, SERPENTINE)))
    region = db.Region(layout.cell("rcload").begin_shapes_rec(layout.layer(*rcload.LAYERS["Metal2"]))).merged()
    points = list(next(iter(region.each())).each_point_hull())
    start = points.index(db.Point(0, 0))
    first, following = points[start], points[(start + 1) % len(points)]
    points.insert(start + 1, db.Point((first.x + following.x) // 2, (first.y + following.y) // 2))
    outline = db.Polygon(points, True)
    print(f"outline of {outline.num_points()} points: {outline}")
    assert outline.num_points() == len(points)
    wire = rcload.wire_of(outline, layout.dbu)
    assert wire.bends == 4
    assert wire.squares == pytest.approx(rcload.read_geometry(make_gds(tmp_path, SERPENTINE)).wire.squares)


def test_hand_values(tmp_path):
    geometry = rcload.read_geometry(make_gds(tmp_path, BAR, cuts=2))
    values = rcload.hand(geometry)
    mim_ff = 1.5 * 100 + 0.040 * 40
    wire_ff = 0.018180 * 0.3 * 3 + 0.034798 * 6.6
    assert geometry.cuts == {"Via2": 2, "Via3": 2, "Via4": 2, "TopVia1": 2}
    assert values["stack_ohm"] == pytest.approx((9 + 9 + 9 + 2.2) / 2)
    assert values["resistance_ohm"] == pytest.approx(0.088 * 10 + 14.6)
    assert values["capacitance_pf"] == pytest.approx((mim_ff + wire_ff) / 1000)
    assert values["mim_pf"] == pytest.approx(0.1516)


def test_corners_in_both_orders(tmp_path):
    geometry = rcload.read_geometry(make_gds(tmp_path, SERPENTINE))
    typical = rcload.hand(geometry)
    worst = rcload.hand(geometry, res="wcs", cap="wcs")
    best = rcload.hand(geometry, res="bcs", cap="bcs")
    print(f"resistance {best['resistance_ohm']:.3f}, {typical['resistance_ohm']:.3f}, {worst['resistance_ohm']:.3f} ohm")
    assert best["resistance_ohm"] < typical["resistance_ohm"] < worst["resistance_ohm"]
    assert best["mim_pf"] < typical["mim_pf"] < worst["mim_pf"]
    assert worst["mim_pf"] == pytest.approx(1.65 * 100 / 1000 + 0.040 * 40 / 1000)
    assert rcload.hand(geometry, res="wcs")["mim_pf"] == typical["mim_pf"]
    assert rcload.hand(geometry, cap="wcs")["resistance_ohm"] == typical["resistance_ohm"]


# Magic's extraction rules of the kit, whose high-end resistance variants give the slow corner
KIT_EXTRACTION = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"


def kit_milliohms(variants):
    """Return the sheet resistance of each layer and the resistance of each cut of one variants block."""
    text = KIT_EXTRACTION.read_text()
    blocks = re.findall(rf"^variants {re.escape(variants)}\n(.*?)(?=^variants )", text, flags=re.S | re.M)
    assert len(blocks) == 1, f"{KIT_EXTRACTION}: {len(blocks)} blocks of variants {variants}"
    lines = re.findall(r"^\s*(?:resist|contact) (\S+)\s+(\d+)\s*$", blocks[0], flags=re.M)
    return {name: int(value) for name, value in lines}


# Take the slow corner's Metal2 sheet resistance and cut resistances from the kit's
# Magic rules, where via5 is TopVia1, and count the serpentine's squares from its drawing
def test_slow_corner_resistance_by_hand(tmp_path):
    kit = kit_milliohms("(hrhc),(hrlc)")
    sheet = kit["(allm2)/metal2"] / 1000
    cuts = [kit[name] / 1000 for name in ("via2", "via3", "via4", "via5")]
    print(f"kit at the slow corner: Metal2 {sheet} ohm per square, cuts {cuts} ohm")
    centreline = 3 * 3.0 - 4 * WIDTH / 2 + 2 * 2 * WIDTH
    squares = centreline / WIDTH - 4 * (1 - 0.56)
    geometry = rcload.read_geometry(make_gds(tmp_path, SERPENTINE, cuts=2))
    values = rcload.hand(geometry, res="wcs")
    print(f"{squares:.2f} squares: {sheet * squares:.4f} ohm from the hand calculation, {values['serpentine_ohm']:.4f} ohm from rcload")
    assert values["serpentine_ohm"] == pytest.approx(sheet * squares, rel=0.001)
    assert values["resistance_ohm"] == pytest.approx(sheet * squares + sum(cuts) / 2, rel=0.001)


@pytest.mark.parametrize("corners, message", [
    ({"res": "high"}, "res corner 'high'"),
    ({"cap": ""}, "cap corner ''"),
])
def test_unknown_corner(tmp_path, corners, message):
    geometry = rcload.read_geometry(make_gds(tmp_path, BAR))
    with pytest.raises(RcloadError, match=message):
        rcload.hand(geometry, **corners)


def test_spread_capacitance_lowers_the_resistance(tmp_path):
    values = rcload.hand(rcload.read_geometry(make_gds(tmp_path, SERPENTINE)))
    assert values["stack_ohm"] < values["spread_resistance_ohm"] < values["resistance_ohm"]


def test_unequal_sides_in_both_orders(tmp_path):
    values = []
    for name, mim in [("wide", (10, 0, 30, 10)), ("tall", (10, 0, 20, 20))]:
        (tmp_path / name).mkdir()
        geometry = rcload.read_geometry(make_gds(tmp_path / name, BAR, mims=(mim,)))
        values.append((geometry.mim_width_um, geometry.mim_length_um, rcload.hand(geometry)["mim_pf"]))
    assert values[0] == pytest.approx((20, 10, 0.3024))
    assert values[1] == pytest.approx((10, 20, 0.3024))


NOTCHED = db.DPolygon([db.DPoint(10, 0), db.DPoint(20, 0), db.DPoint(20, 10), db.DPoint(15, 10),
                       db.DPoint(15, 5), db.DPoint(10, 5)])


@pytest.mark.parametrize("changes, message", [
    ({"labels": ()}, "0 Metal2 labels"),
    ({"labels": ((0.15, 0.15), (0.15, 1.5))}, "2 Metal2 labels"),
    ({"labels": ((5, 5),)}, "no Metal2 wire"),
    ({"mims": ()}, "0 MIM shapes"),
    ({"mims": ((10, 0, 20, 10), (30, 0, 40, 10))}, "2 MIM shapes"),
    ({"mims": (NOTCHED,)}, "rectangle"),
    ({"name": "other"}, "no cell rcload"),
])
def test_wrong_layout(tmp_path, changes, message):
    with pytest.raises(RcloadError, match=message):
        rcload.read_geometry(make_gds(tmp_path, BAR, **changes))


def test_missing_via_level(tmp_path):
    with pytest.raises(RcloadError, match="no Via2, Via3, Via4, TopVia1 cut"):
        rcload.hand(rcload.read_geometry(make_gds(tmp_path, BAR, cuts=0)))


def test_slanted_wire(tmp_path):
    path = make_gds(tmp_path, [], labels=((0.25, 0.1),))
    layout = db.Layout()
    layout.read(str(path))
    slant = db.DPolygon([db.DPoint(0, 0), db.DPoint(0.3, 0), db.DPoint(1.3, 1), db.DPoint(1, 1)])
    layout.cell("rcload").shapes(layout.layer(10, 0)).insert(slant)
    layout.write(str(path))
    with pytest.raises(RcloadError, match="not horizontal or vertical"):
        rcload.read_geometry(path)


def test_wire_of_zero_area():
    line = db.Polygon([db.Point(0, 0), db.Point(3000, 0), db.Point(3000, 0), db.Point(0, 0)], True)
    assert line.area() == 0
    with pytest.raises(RcloadError, match="area 0 um2 .* has no width"):
        rcload.wire_of(line, 0.001)


def test_missing_layout(tmp_path):
    with pytest.raises(RcloadError, match="no such layout"):
        rcload.read_geometry(tmp_path / "absent.gds")


def test_garbled_layout(tmp_path):
    path = tmp_path / "rcload.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RcloadError):
        rcload.read_geometry(path)


# Post script

def test_post_script(tmp_path, capsys):
    gds = make_gds(tmp_path, SERPENTINE)
    data = write_impedance(tmp_path / "ac.txt", 1e6, series(300, 0.2e-12, 1e6))
    assert rcload.main(["--data", str(data), "--gds", str(gds), "--res", "typ", "--cap", "typ"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["rcload_r_ohm"]) == pytest.approx(300, rel=1e-5)
    assert float(printed["rcload_c_pf"]) == pytest.approx(0.2, rel=1e-5)
    for name in ("r", "c"):
        measured = float(printed[f"rcload_{name}_ohm" if name == "r" else f"rcload_{name}_pf"])
        hand = float(printed[f"rcload_{name}_hand_ohm" if name == "r" else f"rcload_{name}_hand_pf"])
        assert float(printed[f"rcload_{name}_ratio"]) == pytest.approx(measured / hand, rel=1e-5)


def test_post_script_fails_without_its_data(tmp_path, capsys):
    gds = make_gds(tmp_path, SERPENTINE)
    assert rcload.main(["--data", str(tmp_path / "absent.txt"), "--gds", str(gds)]) == 1
    assert "rcload: error" in capsys.readouterr().err


def test_post_script_fails_on_an_unknown_corner(tmp_path, capsys):
    gds = make_gds(tmp_path, SERPENTINE)
    data = write_impedance(tmp_path / "ac.txt", 1e6, series(300, 0.2e-12, 1e6))
    assert rcload.main(["--data", str(data), "--gds", str(gds), "--res", "slow"]) == 1
    assert "res corner 'slow'" in capsys.readouterr().err


# Drawn cell

def test_drawn_cell_meets_its_stated_values():
    path = ROOT / "build" / "gds" / "rcload.gds"
    values = rcload.hand(rcload.read_geometry(path))
    print(f"rcload: {values['resistance_ohm']:.2f} ohm and {values['mim_pf']:.5f} pF from the hand calculation")
    assert values["resistance_ohm"] == pytest.approx(1000, rel=0.002)
    assert values["mim_pf"] == pytest.approx(1.0, rel=0.001)
