# Row template tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from pokick import lef, row

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tap", "fill_1", "fill_2", "fill_4", "fill_8", "inv_1", "buf_4", "bsdrv_4"]


@pytest.fixture(scope="module")
def numbers():
    return row.read_template()


def broken_rules(numbers, **changes):
    changed = dict(numbers, **changes)
    return {line.split(":")[0] for line in row.violations(changed)}


# Template numbers

def test_template_meets_every_rule(numbers):
    assert row.violations(numbers) == []


def test_template_values(numbers):
    assert numbers["ROW_HEIGHT"] == 7.56
    assert numbers["SITE_WIDTH"] == 0.48
    assert numbers["NMOS_TOP_LIMIT"] == 2.02
    assert numbers["PMOS_BOTTOM_LIMIT"] == 3.26
    assert numbers["PMOS_TOP"] == 6.94
    assert numbers["POCKET_VSS_INSET"] == 0.9
    assert numbers["VDD_STRIP"] == 1.0
    assert numbers["N_POCKET_VDD_INSET"] == 3.2


# Set one number just past its limit
PAST = [
    ("ROW_HEIGHT", 7.565, "row"),
    ("RAIL_WIDTH", 0.305, "M1.e"),
    ("RAIL_WIDTH", 0.325, "M1.b"),
    ("RAIL_WIDTH", 0.155, "M1.a"),
    ("NMOS_BOTTOM", 0.335, "TGO.c"),
    ("NMOS_TOP_LIMIT", 2.025, "NW.d1"),
    ("PMOS_BOTTOM_LIMIT", 3.255, "NW.c1"),
    ("PMOS_TOP", 6.945, "NW.c1"),
    ("PMOS_TOP", 7.165, "pSD.i1"),
    ("PSD_BOTTOM", 2.865, "pSD.i1"),
    ("PSD_BOTTOM", 2.415, "pSD.j1"),
    ("ACTIV_SIDE_MARGIN", 0.10, "Act.b"),
    ("NMOS_LENGTH", 0.595, "rating"),
    ("PMOS_LENGTH", 0.495, "rating"),
    ("PTAP_Y", 0.265, "TGO.a"),
    ("PTAP_LENGTH", 1.685, "NW.f1"),
    ("PTAP_X", 0.105, "Act.b"),
    ("PTAP_X", 0.815, "Act.b"),
    ("NTAP_Y", 3.255, "NW.e1"),
    ("NTAP_Y", 5.445, "NW.e1"),
    ("NTAP_X", 0.615, "NW.e1"),
    ("NTAP_X", 0.785, "NW.e1"),
    ("NTAP_X", 0.335, "pSD.a"),
    ("NTAP_X", 1.065, "pSD.a"),
    ("TAP_SPACING", 40.525, "LU.a"),
    ("TAP_SPACING", 41.005, "LU.b"),
    ("POCKET_VSS_INSET", 0.895, "NW.b1"),
    ("N_POCKET_VDD_INSET", 1.795, "NW.b1"),
    ("VDD_STRIP", 0.995, "NBL.a"),
    ("VDD_STRIP", 0.995, "generated nBuLay"),
    ("VDD_STRIP", 1.005, "NBL.d"),
    ("VDD_STRIP", 1.405, "NW.b1"),
    ("N_POCKET_VDD_INSET", 3.195, "NBL.d"),
    ("N_POCKET_VDD_INSET", 2.795, "NW.b1"),
]


@pytest.mark.parametrize("name, value, rule", PAST, ids=[f"{name}={value}" for name, value, _ in PAST])
def test_just_past_a_limit_fails(numbers, name, value, rule):
    assert rule in broken_rules(numbers, **{name: value})


# Set the same numbers just inside
INSIDE = [
    ("RAIL_WIDTH", 0.30), ("NMOS_BOTTOM", 0.34), ("PSD_BOTTOM", 2.86), ("PSD_BOTTOM", 2.42),
    ("PTAP_X", 0.11), ("PTAP_X", 0.81), ("TAP_SPACING", 40.52),
    ("VDD_STRIP", 1.0), ("N_POCKET_VDD_INSET", 3.2),
]


@pytest.mark.parametrize("name, value", INSIDE, ids=[f"{name}={value}" for name, value in INSIDE])
def test_just_inside_a_limit_passes(numbers, name, value):
    assert broken_rules(numbers, **{name: value}) == set()


# Move the NWell tie past one side of the tap while the other side holds
TAP_SIDES = [
    ("pSD.a", 0.335, 0.305, "left"),
    ("pSD.a", 1.065, 0.305, "right"),
]


@pytest.mark.parametrize("rule, tie_x, value, side", TAP_SIDES, ids=[f"{rule}-{side}" for rule, _, _, side in TAP_SIDES])
def test_each_tap_side_counts(numbers, rule, tie_x, value, side):
    lines = [line for line in row.violations(dict(numbers, NTAP_X=tie_x)) if line.startswith(f"{rule}:")]
    print(f"NTAP_X = {tie_x}, {side} side: {lines}")
    assert len(lines) == 1
    assert f" is {value:g} um, " in lines[0]


@pytest.mark.xfail(strict=True, reason="pSD.i1 at the top measures ROW_HEIGHT - PMOS_TOP, the same span as NW.c1 "
                                       "at the top, and NW.c1's 0.62 um limit always breaks before pSD.i1's 0.40 um")
def test_psd_i1_at_the_top_breaks_alone(numbers):
    assert broken_rules(numbers, PMOS_TOP=7.165) == {"pSD.i1"}


def test_n_pocket_to_the_nwell_strip_counts(numbers):
    lines = [line for line in row.violations(dict(numbers, N_POCKET_VDD_INSET=2.795)) if line.startswith("NW.b1:")]
    print(f"N_POCKET_VDD_INSET = 2.795: {lines}")
    assert lines == ["NW.b1: N pocket to the NWell strip is 1.795 um, the rule wants >= 1.8"]


@pytest.mark.xfail(strict=True, reason="NW.b1 to the NWell strip measures N_POCKET_VDD_INSET - VDD_STRIP, the same "
                                       "span as NBL.d to the nBuLay strip, and NBL.d's 2.2 um limit always breaks "
                                       "before NW.b1's 1.8 um")
def test_nw_b1_to_the_nwell_strip_breaks_alone(numbers):
    assert broken_rules(numbers, N_POCKET_VDD_INSET=2.795) == {"NW.b1"}


# Template file errors

def test_missing_template(tmp_path):
    with pytest.raises(row.RowError, match="cannot read the row template"):
        row.read_template(tmp_path / "row.rb")


def test_garbled_template(tmp_path):
    path = tmp_path / "row.rb"
    path.write_bytes(bytes(range(128, 256)) * 4)
    with pytest.raises(row.RowError, match="cannot read the row template"):
        row.read_template(path)


def test_unreadable_value(tmp_path):
    path = tmp_path / "row.rb"
    path.write_text((ROOT / "layout" / "row.rb").read_text().replace("NWELL_BOTTOM = 2.64", "NWELL_BOTTOM = 2.64 +"))
    with pytest.raises(row.RowError, match="cannot read the value"):
        row.read_template(path)


@pytest.mark.parametrize("value", ["2.64 ** 1", "2.64 % 3", "+2.64", "!2.64"], ids=["power", "modulo", "plus", "not"])
def test_unsupported_operator(tmp_path, value):
    text = (ROOT / "layout" / "row.rb").read_text()
    line = text.splitlines().index("  NWELL_BOTTOM = 2.64") + 1
    path = tmp_path / "row.rb"
    path.write_text(text.replace("NWELL_BOTTOM = 2.64", f"NWELL_BOTTOM = {value}"))
    with pytest.raises(row.RowError) as caught:
        row.read_template(path)
    print(f"NWELL_BOTTOM = {value}: {caught.value}")
    assert str(caught.value) == f"{path}:{line}: cannot read the value"


@pytest.mark.parametrize("line", ["TAP_SPACING = 38.0", "VDD_STRIP = 1.0"], ids=["TAP_SPACING", "VDD_STRIP"])
def test_template_without_a_number(tmp_path, line):
    name = line.split()[0]
    path = tmp_path / "row.rb"
    path.write_text((ROOT / "layout" / "row.rb").read_text().replace(line, ""))
    with pytest.raises(row.RowError, match=f"no value for {name}"):
        row.read_template(path)


# Built cells against the template

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_follows_template(numbers, cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert row.cell_violations(path, numbers) == []


def altered_cell(folder, cell, layer, cut=None, add=None):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    top.flatten(-1, True)

    # Redraw one layer with a box cut away or added, in um
    shapes = top.shapes(layout.layer(*row.LAYERS[layer]))
    region = db.Region(shapes)
    if cut:
        region -= db.Region(db.DBox(*cut).to_itype(layout.dbu))
    if add:
        region += db.Region(db.DBox(*add).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region.merged())
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def sides_reported(broken, layer, width):
    sides = set()
    for line in broken:
        match = re.match(rf"{layer} at the side x = ([0-9.]+) um", line)
        if match:
            sides.add("left" if float(match[1]) < width / 2 else "right")
    return sides


# Change a band of inv_1, 1.92 um wide, at one side only
RIGHT_SIDE = [
    ("nwell", (1.72, 2.64, 1.92, 7.56), None),
    ("psd", None, (1.72, 2.44, 1.92, 2.64)),
]


@pytest.mark.parametrize("layer, cut, add", RIGHT_SIDE, ids=["nwell-short", "psd-lowered"])
def test_band_leaves_the_right_side(tmp_path, numbers, layer, cut, add):
    broken = row.cell_violations(altered_cell(tmp_path, "inv_1", layer, cut, add), numbers)
    print(f"{layer} changed at the right side: {broken}")
    assert sides_reported(broken, layer, 1.92) == {"right"}


# Change a band within 1 um of the VSS edge, at one side
LOWER_EDGE = [
    ("thickgateox", (0.0, 0.0, 0.3, 0.5), None, "left"),
    ("psd", None, (1.62, 0.0, 1.92, 0.6), "right"),
]


@pytest.mark.parametrize("layer, cut, add, side", LOWER_EDGE, ids=["thickgateox-notched", "psd-stray"])
def test_band_deviates_near_the_lower_edge(tmp_path, numbers, layer, cut, add, side):
    broken = row.cell_violations(altered_cell(tmp_path, "inv_1", layer, cut, add), numbers)
    print(f"{layer} changed near the VSS edge: {broken}")
    assert sides_reported(broken, layer, 1.92) == {side}


def template_cell(folder, numbers, nwell_bottom=None, rail=None, extra_top=False, name="probe", nbulay=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    um = lambda value: int(round(value * 1000))
    width, height = um(1.92), um(numbers["ROW_HEIGHT"])
    half = um((rail or numbers["RAIL_WIDTH"]) / 2)

    # Draw the template's layers
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, height))
    cell.shapes(layout.layer(44, 0)).insert(db.Box(0, 0, width, height))
    cell.shapes(layout.layer(31, 0)).insert(db.Box(0, um(nwell_bottom or numbers["NWELL_BOTTOM"]), width, height))
    cell.shapes(layout.layer(14, 0)).insert(db.Box(0, um(numbers["PSD_BOTTOM"]), width, height))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -half, width, half))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, height - half, width, height + half))
    if nbulay:
        cell.shapes(layout.layer(32, 0)).insert(db.DBox(*nbulay).to_itype(layout.dbu))
    if extra_top:
        layout.create_cell("stray")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def test_probe_cell_follows_template(tmp_path, numbers):
    assert row.cell_violations(template_cell(tmp_path, numbers), numbers) == []


def test_nwell_band_moved(tmp_path, numbers):
    broken = row.cell_violations(template_cell(tmp_path, numbers, nwell_bottom=2.645), numbers)
    assert any(line.startswith("nwell at the side") for line in broken)


def test_rail_too_narrow(tmp_path, numbers):
    broken = row.cell_violations(template_cell(tmp_path, numbers, rail=0.27), numbers)
    assert any(line.startswith("rail VSS") for line in broken)
    assert any(line.startswith("rail VDD") for line in broken)


# Draw nBuLay into a tap, in um
TAP_NBULAY = [
    ("pcell-size", (0.46, 4.60, 1.46, 6.58)),
    ("one-unit", (0.96, 5.00, 0.961, 5.001)),
]


@pytest.mark.parametrize("name, box", TAP_NBULAY, ids=[name for name, _ in TAP_NBULAY])
def test_nbulay_in_a_tap_fails(tmp_path, numbers, name, box):
    broken = row.cell_violations(template_cell(tmp_path, numbers, name="tap", nbulay=box), numbers)
    print(f"tap with nBuLay {box}: {broken}")
    assert [line for line in broken if line.startswith("nbulay in the tap")]


def test_tap_without_nbulay_passes(tmp_path, numbers):
    assert row.cell_violations(template_cell(tmp_path, numbers, name="tap"), numbers) == []


def test_built_tap_with_nbulay_fails(tmp_path, numbers):
    path = altered_cell(tmp_path, "tap", "nbulay", add=(0.46, 4.60, 1.46, 6.58))
    broken = row.cell_violations(path, numbers)
    print(f"built tap with the PCell's nBuLay: {broken}")
    assert broken == ["nbulay in the tap at (0.46,4.6;1.46,6.58), two abutted taps break NBL.b"]


def test_nbulay_outside_the_tap_is_left_alone(tmp_path, numbers):
    path = template_cell(tmp_path, numbers, nbulay=(0.46, 4.60, 1.46, 6.58))
    assert row.cell_violations(path, numbers) == []


def test_missing_gds(tmp_path, numbers):
    with pytest.raises(row.RowError, match="no such GDS"):
        row.cell_violations(tmp_path / "absent.gds", numbers)


def test_garbled_gds(tmp_path, numbers):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 3)
    with pytest.raises(row.RowError, match="unreadable GDS"):
        row.cell_violations(path, numbers)


def test_two_top_cells(tmp_path, numbers):
    with pytest.raises(row.RowError, match="expected one top cell probe, found 2"):
        row.cell_violations(template_cell(tmp_path, numbers, extra_top=True), numbers)


def test_lef_writer_uses_the_template_site(numbers):
    assert lef.ROW_HEIGHT == round(numbers["ROW_HEIGHT"] * 1000)
    assert lef.SITE_WIDTH == round(numbers["SITE_WIDTH"] * 1000)


@pytest.mark.parametrize("cell", ["inv_1", "bsdrv_4"])
def test_command_line_reports(capsys, cell):
    assert row.main([str(ROOT / "build" / "gds" / f"{cell}.gds")]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "30 rules, 0 broken" in output
    assert f"{cell}.gds: follows the template" in output
