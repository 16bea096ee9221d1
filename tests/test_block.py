# Routed block tests

import json
import os
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from pokick import block, block_netlist
from pokick.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block"
BLOCK = ROOT / "block/hv33"
BOOT15 = ROOT / "block/boot15"
COMMON = ROOT / "block/common"
TIES = COMMON / "ties.toml"
LEFS = [str(path) for path in sorted((ROOT / "lef").glob("*.lef")) if path.name != "hv_site.lef"]


@pytest.fixture
def case(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def run_check(folder, capsys, prefix="", ties=TIES, lefs=LEFS):
    status = block.main(["check", "--source", str(folder / f"{prefix}source.v"),
                         "--routed", str(folder / f"{prefix}routed.def"),
                         "--route-metrics", str(folder / "route.json"), "--ties", str(ties), "--lef", *lefs])
    output = capsys.readouterr().out
    print(output)
    return status, output


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old} not in {path.name}"
    path.write_text(text.replace(old, new))


# Passing case

def test_case_passes(case, capsys):
    status, output = run_check(case, capsys)
    assert status == 0
    assert "inv_1             2        2" in output
    assert "3 NWell ties (tap 3), largest gap 38.00 um in ROW_0" in output
    assert "3 substrate ties (tap 3), largest gap 38.00 um in ROW_0" in output
    assert output.rstrip().endswith("block: PASS")


# Instances and counts

def test_source_cell_missing_from_routed_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 9 ;")
    edit(case / "routed.def", "    - second buf_4 + PLACED ( 6000 0 ) N ;\n", "")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "buf_4: 1 in the source, 0 routed" in output


def test_count_that_differs_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS", "    - extra inv_1 + PLACED ( 30000 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "inv_1: 2 in the source, 3 routed" in output


def test_swapped_cells_with_equal_counts_fail(case, capsys):
    edit(case / "routed.def", "- first inv_1", "- first buf_4")
    edit(case / "routed.def", "- second buf_4", "- second inv_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "first is buf_4 in the routed block, inv_1 in the source" in output


def test_renamed_instance_fails(case, capsys):
    edit(case / "routed.def", "- third inv_1", "- other inv_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "third (inv_1) is not in the routed block" in output


def test_cell_that_is_no_source_or_physical_cell_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS", "    - spare clkbuf_8 + PLACED ( 30000 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys, lefs=LEFS + [str(case / "clkbuf_8.lef")])
    assert status == 1
    assert "clkbuf_8: 1 routed, none in the source" in output


# Rows

def test_tap_gap_just_past_the_limit_fails(case, capsys):
    edit(case / "routed.def", "TAP_TAPCELL_ROW_0_5 tap + SOURCE DIST + FIXED ( 38960 0 )",
         "TAP_TAPCELL_ROW_0_5 tap + SOURCE DIST + FIXED ( 38970 0 )")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_0: NWell ties 38.01 um apart" in output
    assert "ROW_0: substrate ties 38.01 um apart" in output


@pytest.mark.parametrize("first, second", [(30000, 40000), (40000, 30000)])
def test_largest_tap_gap_is_the_worst_row(case, capsys, first, second):
    edit(case / "routed.def", "( 38960 0 )", f"( {960 + first} 0 )")
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS",
         f"    - TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( {10080 + second} 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys)
    worst, row = max((first, "ROW_0"), (second, "ROW_1"))
    assert f"largest gap {worst / 1000:.2f} um in {row}" in output
    assert status == 1


@pytest.mark.parametrize("old, new, message", [
    ("PHY_EDGE_ROW_1_Left_3 fill_2", "PHY_EDGE_ROW_1_Left_3 tap", "starts with tap at x = 0.00"),
    ("PHY_EDGE_ROW_1_Left_3 fill_2 + SOURCE DIST + FIXED ( 0 7560 )",
     "PHY_EDGE_ROW_1_Left_3 fill_2 + SOURCE DIST + FIXED ( 480 7560 )", "starts with fill_2 at x = 0.48"),
], ids=["other cell at the origin", "end cell off the origin"])
def test_row_that_does_not_start_with_an_end_cell_at_its_origin_fails(case, capsys, old, new, message):
    edit(case / "routed.def", old, new)
    status, output = run_check(case, capsys)
    assert status == 1
    assert f"ROW_1: {message}, not an end cell" in output


def test_row_without_end_cell_fails(case, capsys):
    edit(case / "routed.def", "PHY_EDGE_ROW_1_Right_1 fill_2", "PHY_EDGE_ROW_1_Right_1 fill_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_1: ends with fill_1, not an end cell" in output


def test_row_without_tap_fails(case, capsys):
    edit(case / "routed.def", "TAP_TAPCELL_ROW_1_6 tap", "TAP_TAPCELL_ROW_1_6 fill_4")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_1: no NWell tie" in output
    assert "ROW_1: no substrate tie" in output


def test_component_outside_every_row_fails(case, capsys):
    edit(case / "routed.def", "- third inv_1 + PLACED ( 20160 7560 )", "- third inv_1 + PLACED ( 20160 9000 )")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "third lies in no row" in output


# Ties inside bsdrv_4

def test_driver_case_passes(case, capsys):
    status, output = run_check(case, capsys, prefix="driver_")
    assert status == 0
    assert "11 NWell ties (bsdrv_4 4, tap 7), largest gap 35.36 um" in output
    assert "9 substrate ties (bsdrv_4 2, tap 7), largest gap 36.09 um" in output
    assert "drive (bsdrv_4) in ROW_0, largest gap 35.36 um of NWell ties, 36.09 um of substrate ties" in output


# The tap after an N driver and the tap before an S driver stand just within and just
# past 38 um of the driver's substrate tie, while its NWell ties stay close
@pytest.mark.parametrize("old, new, row, status", [
    ("TAP_DRIVER_0 tap + FIXED ( 46080 0 )", "TAP_DRIVER_0 tap + FIXED ( 47990 0 )", "ROW_0", 0),
    ("TAP_DRIVER_0 tap + FIXED ( 46080 0 )", "TAP_DRIVER_0 tap + FIXED ( 48000 0 )", "ROW_0", 1),
    ("TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( 10000 7560 )",
     "TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( 8090 7560 )", "ROW_1", 0),
    ("TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( 10000 7560 )",
     "TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( 8080 7560 )", "ROW_1", 1),
])
def test_substrate_gap_beside_a_driver(case, capsys, old, new, row, status):
    edit(case / "driver_routed.def", old, new)
    code, output = run_check(case, capsys, prefix="driver_")
    assert code == status
    assert f"largest gap {38.0 + 0.01 * status:.2f} um in {row}" in output
    assert (f"{row}: substrate ties 38.01 um apart" in output) == bool(status)
    assert "NWell ties 3" not in output


@pytest.mark.parametrize("orient, nwell, substrate", [
    ("N", [16.37, 51.73], [18.07]),
    ("FS", [16.37, 51.73], [18.07]),
    ("FN", [11.47, 46.83], [45.13]),
    ("S", [11.47, 46.83], [45.13]),
])
def test_driver_ties_follow_its_orientation(orient, nwell, substrate):
    driver = block.read_ties(TIES)["bsdrv_4"]
    centres = block.tie_centres(block.Component("drive", "bsdrv_4", 10000, 0, orient), driver, 1000)
    assert sorted(centres["nwell"]) == pytest.approx(nwell)
    assert sorted(centres["substrate"]) == pytest.approx(substrate)


# Without the tap before it, an S driver leaves its substrate tie 45.13 um from the row's
# first tap, while the same driver as FS brings it within 18.07 um
def test_driver_turned_in_its_row_moves_its_substrate_tie(case, capsys):
    edit(case / "driver_routed.def", "TAP_TAPCELL_ROW_1_7 tap", "TAP_TAPCELL_ROW_1_7 fill_4")
    status, output = run_check(case, capsys, prefix="driver_")
    assert status == 1
    assert "ROW_1: substrate ties 45.13 um apart" in output
    assert "ROW_1: NWell ties" not in output
    edit(case / "driver_routed.def", "- hold bsdrv_4 + FIXED ( 11920 7560 ) S", "- hold bsdrv_4 + FIXED ( 11920 7560 ) FS")
    status, output = run_check(case, capsys, prefix="driver_")
    assert status == 0


@pytest.mark.parametrize("orient, message", [
    ("N", "hold is N in a row of FS"),
    ("E", "hold is turned E, which no row allows"),
])
def test_driver_in_no_orientation_of_its_row_fails(case, capsys, orient, message):
    edit(case / "driver_routed.def", "- hold bsdrv_4 + FIXED ( 11920 7560 ) S", f"- hold bsdrv_4 + FIXED ( 11920 7560 ) {orient}")
    status, output = run_check(case, capsys, prefix="driver_")
    assert status == 1
    assert f"ROW_1: {message}" in output


# Take the row's last site, 0.48 um before its end, and the first place past it
@pytest.mark.parametrize("x, placed", [(95520, True), (96000, False)])
def test_instance_at_the_end_of_its_row(x, placed):
    layout = block.Layout(1000, (0, 0, 96000, 7560), [block.Row("ROW_0", 0, 0, "N", 200, 480)],
                          [block.Component("last", "fill_1", x, 0, "N")])
    if placed:
        block.place_in_rows(layout, "synthetic", block.read_macro_widths(LEFS))
        assert [component.name for component in layout.rows[0].cells] == ["last"]
    else:
        with pytest.raises(BlockError, match="last lies in no row"):
            block.place_in_rows(layout, "synthetic", block.read_macro_widths(LEFS))


# End fill_2 and buf_4 on the row's end, and one site past it, where the origin still lies in the row
@pytest.mark.parametrize("cell, width", [("fill_2", 960), ("buf_4", 4800)])
@pytest.mark.parametrize("past", [0, 480])
def test_instance_that_ends_at_the_end_of_its_row(cell, width, past):
    x = 96000 - width + past
    layout = block.Layout(1000, (0, 0, 96000, 7560), [block.Row("ROW_0", 0, 0, "N", 200, 480)],
                          [block.Component("last", cell, x, 0, "N")])
    print(f"{cell} from x = {x / 1000:.2f} um to {(x + width) / 1000:.2f} um in a row of 96.00 um")
    if not past:
        block.place_in_rows(layout, "synthetic", block.read_macro_widths(LEFS))
        assert [component.name for component in layout.rows[0].cells] == ["last"]
    else:
        with pytest.raises(BlockError, match=rf"last ends at x = {(x + width) / 1000:.2f}, past the end of ROW_0 at 96.00"):
            block.place_in_rows(layout, "synthetic", block.read_macro_widths(LEFS))


def test_instance_past_the_end_of_its_row_fails_the_check(case, capsys):
    edit(case / "routed.def", "- third inv_1 + PLACED ( 20160 7560 )", "- third inv_1 + PLACED ( 94560 7560 )")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "third ends at x = 96.48, past the end of ROW_1 at 96.00" in output


# Widths in um of the end cell and of the tie cells below
SYNTHETIC_WIDTHS = {"fill_2": 0.96, "ntie": 1.0, "ptie": 1.0, "drv": 10.0, "both": 1.0}


def synthetic_layout(rows):
    """Return a layout of 96 um rows, each between end cells, from (cell, x in um) lists."""
    layout = block.Layout(1000, (0, 0, 96000, 7560 * len(rows)), [], [])
    for index, cells in enumerate(rows):
        orient = "N" if index % 2 == 0 else "FS"
        y = 7560 * index
        layout.rows.append(block.Row(f"ROW_{index}", 0, y, orient, 200, 480))
        placed = [("fill_2", 0.0)] + cells + [("fill_2", 95.04)]
        for number, (cell, x) in enumerate(placed):
            layout.components.append(block.Component(f"{cell}_{index}_{number}", cell, round(x * 1000), y, orient))
    block.place_in_rows(layout, "synthetic", SYNTHETIC_WIDTHS)
    return layout


# Ties of one well only, so that each well's gap can be set alone
ONE_WELL = {
    "ntie": block.TieCell("ntie", 1.0, {"nwell": [0.5], "substrate": []}),
    "ptie": block.TieCell("ptie", 1.0, {"nwell": [], "substrate": [0.5]}),
}


def row_with_gaps(nwell_gap, substrate_gap):
    return [("ntie", 2.0), ("ptie", 4.0), ("ntie", 2.0 + nwell_gap), ("ptie", 4.0 + substrate_gap)]


@pytest.mark.parametrize("well, other", [("nwell", "substrate"), ("substrate", "nwell")])
@pytest.mark.parametrize("gap, faults", [(38.0, 0), (38.01, 1)])
def test_each_well_is_held_alone(well, other, gap, faults):
    gaps = {well: gap, other: 20.0}
    layout = synthetic_layout([row_with_gaps(gaps["nwell"], gaps["substrate"])])
    found, counts, row_faults = block.row_figures(layout, ONE_WELL, {"fill_2"})
    print(found, row_faults)
    assert found[well]["ROW_0"] == pytest.approx(gap)
    assert found[other]["ROW_0"] == pytest.approx(20.0)
    assert len(row_faults) == faults
    if faults:
        assert row_faults[0] == f"ROW_0: {block.WELLS[well]} ties {gap:.2f} um apart, more than 38 um"
    assert counts == {("nwell", "ntie"): 2, ("substrate", "ptie"): 2}


@pytest.mark.parametrize("first, second", [(30.0, 35.0), (35.0, 30.0)])
def test_largest_gap_of_each_well_is_its_own(capsys, first, second):
    layout = synthetic_layout([row_with_gaps(first, second), row_with_gaps(second, first)])
    gaps, _, faults = block.row_figures(layout, ONE_WELL, {"fill_2"})
    assert not faults
    for well, row_0 in (("nwell", first), ("substrate", second)):
        worst = max(gaps[well], key=gaps[well].get)
        assert gaps[well][worst] == pytest.approx(max(first, second))
        assert worst == ("ROW_0" if row_0 > 30.0 else "ROW_1")


@pytest.mark.parametrize("left, right", [(22.5, 30.0), (30.0, 22.5)])
def test_gap_beside_a_driver_is_the_larger_side(left, right):
    cells = dict(ONE_WELL, drv=block.TieCell("drv", 10.0, {"nwell": [5.0], "substrate": [5.0]}),
                 both=block.TieCell("both", 1.0, {"nwell": [0.5], "substrate": [0.5]}))
    layout = synthetic_layout([[("both", 2.0), ("drv", 2.5 + left - 5.0), ("both", 2.0 + left + right)]])
    found = block.instance_gaps(layout, cells, {"drv_0_2"})
    assert found == {"drv_0_2": {"row": "ROW_0", "nwell": pytest.approx(max(left, right)),
                                 "substrate": pytest.approx(max(left, right))}}


def test_tables_list_each_driver(case, capsys):
    out = case / "figures.rst"
    status = block.main(["tables", "--source", str(case / "driver_source.v"), "--routed", str(case / "driver_routed.def"),
                         "--route-metrics", str(case / "route.json"), "--ties", str(TIES), "--lef", *LEFS,
                         "--final-metrics", str(case / "final.json"), "--timing", f"tt={case / 'timing_tt.txt'}",
                         "--run", "a test", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    print(text)
    assert re.search(r"^drive +bsdrv_4 +ROW_0 +2.88 um +N +35.36 um +36.09 um$", text, flags=re.M)
    assert re.search(r"^hold +bsdrv_4 +ROW_1 +11.92 um +S +35.36 um +36.09 um$", text, flags=re.M)
    assert re.search(r"^Substrate ties +9, bsdrv_4 2, tap 7$", text, flags=re.M)


# The ties file

@pytest.mark.parametrize("text, message", [
    ("[tap\nwidth = 1.92", "not TOML"),
    ("width = 1.92", "width is not a table"),
    ("[tap]\nnwell = [0.96]", "tap has no positive width"),
    ("[tap]\nwidth = 0\nnwell = [0.96]", "tap has no positive width"),
    ("[tap]\nwidth = 1.92\nnwell = 0.96", "tap.nwell is not a list of numbers"),
    ("[tap]\nwidth = 1.92\nsubstrate = ['0.96']", "tap.substrate is not a list of numbers"),
    ("[tap]\nwidth = 1.92\nnwell = [1.93]", "tap.nwell has [1.93] outside the cell's 1.92 um"),
    ("[tap]\nwidth = 1.92\nnwell = [-0.01]", "outside the cell's"),
    ("[tap]\nwidth = 1.92\npwell = [0.96]", "tap has unknown keys pwell"),
    ("[tap]\nwidth = 1.92", "tap holds no tie"),
    ("", "no tie cell"),
])
def test_garbled_ties_file_fails(case, capsys, text, message):
    (case / "ties.toml").write_text(text)
    status, output = run_check(case, capsys, ties=case / "ties.toml")
    assert status == 1
    assert message in output


# Take a tie on either side of the cell, and one 0.01 um past either side
@pytest.mark.parametrize("offset, read", [(0.0, True), (1.92, True), (-0.01, False), (1.93, False)])
def test_tie_on_the_side_of_its_cell(tmp_path, offset, read):
    path = tmp_path / "ties.toml"
    path.write_text(f"[tap]\nwidth = 1.92\nnwell = [{offset}]\nsubstrate = [0.96]\n")
    print(f"reading an NWell tie at {offset} um")
    if read:
        assert block.read_ties(path)["tap"].ties == {"nwell": [offset], "substrate": [0.96]}
    else:
        with pytest.raises(BlockError, match=rf"tap.nwell has \[{offset}\] outside the cell's 1.92 um"):
            block.read_ties(path)


def test_missing_ties_file_fails(case, capsys):
    status, output = run_check(case, capsys, ties=case / "ties.toml")
    assert status == 1
    assert "ties.toml: no such file" in output


# The LEF views

@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 1.920 BY 7.560 ;\n", "", "inv_1 has 0 SIZE lines, not one"),
    ("SIZE 1.920 BY", "SIZE wide BY", "inv_1 has the width 'wide', which is not a number"),
    ("SIZE 1.920 BY", "SIZE 0.000 BY", "inv_1 has no positive width"),
    ("END inv_1\n", "", "a MACRO has no END"),
    ("MACRO inv_1", "SITE inv_1", "no MACRO"),
])
def test_garbled_lef_fails(case, capsys, old, new, message):
    text = (ROOT / "lef/inv_1.lef").read_text()
    assert old in text
    (case / "inv_1.lef").write_text(text.replace(old, new))
    lefs = [str(case / "inv_1.lef") if Path(path).name == "inv_1.lef" else path for path in LEFS]
    status, output = run_check(case, capsys, lefs=lefs)
    assert status == 1
    assert f"inv_1.lef: {message}" in output


@pytest.mark.parametrize("change, message", [
    ("absent", "absent.lef: no such file"),
    ("site", "hv_site.lef: no MACRO"),
    ("twice", "inv_1.lef: inv_1 is defined a second time"),
    ("no buf_4", "second is a buf_4, which no LEF view holds"),
])
def test_lef_views_that_do_not_cover_the_block_fail(case, capsys, change, message):
    lefs = {"absent": LEFS + [str(case / "absent.lef")], "site": LEFS + [str(ROOT / "lef/hv_site.lef")],
            "twice": LEFS + [str(ROOT / "lef/inv_1.lef")],
            "no buf_4": [path for path in LEFS if Path(path).name != "buf_4.lef"]}[change]
    status, output = run_check(case, capsys, lefs=lefs)
    assert status == 1
    assert message in output


def gds_ties(path):
    """Return the width and the tie centres by well of a built cell, each tie found by its rail."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

    activ, gatpoly, cont, metal1, psd = region(1), region(5), region(6), region(8), region(14)
    width = top.bbox().width()
    height = round(7.56 * 1000 / layout.dbu) if layout.dbu != 0.001 else 7560
    vdd = metal1.interacting(db.Region(db.Box(0, height - 10, width, height)))
    vss = metal1.interacting(db.Region(db.Box(0, 0, width, 10)))
    ties = {"nwell": [], "substrate": []}
    for polygon in activ.each():
        piece = db.Region(polygon)
        if not (piece & gatpoly).is_empty():
            continue
        contacts = cont & piece
        p_type = not (piece & psd).is_empty()
        centre = (polygon.bbox().left + polygon.bbox().right) / 2 * layout.dbu
        if not p_type and not (vdd & contacts).is_empty():
            ties["nwell"].append(round(centre, 3))
        elif p_type and not (vss & contacts).is_empty():
            ties["substrate"].append(round(centre, 3))
    return width * layout.dbu, {well: sorted(found) for well, found in ties.items()}


def test_tie_offsets_are_those_of_the_built_layouts():
    cells = block.read_ties(TIES)
    names = set(re.search(r"^BLOCK_CELLS := (.*)$", (BOOT15 / "config.mk").read_text(), flags=re.M).group(1).split())
    assert set(cells) <= names
    for name in sorted(names):
        width, ties = gds_ties(built(ROOT / f"build/gds/{name}.gds"))
        print(f"{name}: {width:.2f} um wide, NWell ties at {ties['nwell']}, substrate ties at {ties['substrate']}")
        if name not in cells:
            assert ties == {"nwell": [], "substrate": []}, name
            continue
        assert width == pytest.approx(cells[name].width, abs=0.001)
        for well in block.WELLS:
            assert ties[well] == pytest.approx(sorted(cells[name].ties[well]), abs=0.005), (name, well)


# Routing

def test_routing_violation_fails(case, capsys):
    edit(case / "route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "detailed routing ends with 1 violations" in output


def test_metrics_without_violation_count_fail(case, capsys):
    (case / "route.json").write_text('{"detailedroute__route__wirelength": 120}')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no detailedroute__route__drc_errors" in output


def test_garbled_metrics_fail(case, capsys):
    (case / "route.json").write_text('{"detailedroute__route__drc_errors": ')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "not JSON" in output


# Missing and garbled netlists

@pytest.mark.parametrize("name", ["source.v", "routed.def", "route.json"])
def test_missing_input_fails(case, capsys, name):
    (case / name).unlink()
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no such file" in output


@pytest.mark.parametrize("old, new, message", [
    ("  buf_4 second (.A(first_y), .Y(second_y));", "  buf_4 second .A(first_y);", "can't read the statement"),
    ("endmodule", "", "no complete module"),
    ("  inv_1 third (.A(second_y), .Y(y));", "  inv_1 first (.A(second_y), .Y(y));", "instantiated twice"),
])
def test_garbled_source_fails(case, capsys, old, new, message):
    edit(case / "source.v", old, new)
    status, output = run_check(case, capsys)
    assert status == 1
    assert message in output


def test_source_without_instances_fails(case, capsys):
    (case / "source.v").write_text("module empty (a);\n  input a;\nendmodule\n")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no cell instance" in output


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 10 ;", "COMPONENTS 12 ;", "COMPONENTS says 12, but 10 are listed"),
    ("- first inv_1 + PLACED ( 3000 0 ) N ;", "- first inv_1 + PLACED 3000 0 N ;", "can't read the component"),
    ("END COMPONENTS", "", "no COMPONENTS section"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS or DIEAREA"),
])
def test_garbled_routed_netlist_fails(case, capsys, old, new, message):
    edit(case / "routed.def", old, new)
    status, output = run_check(case, capsys)
    assert status == 1
    assert message in output


# Timing figures

def test_timing_figures_are_read():
    figures = block.read_timing(CASES / "timing_tt.txt")
    assert figures["worst_arrival_ns"] == "4.209"
    assert figures["worst_endpoint"] == "y"


def test_timing_report_without_a_figure_fails(tmp_path):
    text = (CASES / "timing_tt.txt").read_text().replace("figure worst_hold_slack_ns 4.917\n", "")
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(BlockError, match="no worst_hold_slack_ns"):
        block.read_timing(tmp_path / "timing.txt")


def test_garbled_timing_line_fails(tmp_path):
    text = (CASES / "timing_tt.txt").read_text().replace("figure worst_arrival_ns 4.209", "figure worst_arrival_ns")
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(BlockError, match="can't read"):
        block.read_timing(tmp_path / "timing.txt")


@pytest.mark.parametrize("value, status", [("0.000", 0), ("-0.001", 1)])
@pytest.mark.parametrize("name", block.SLACKS)
def test_negative_slack_fails(tmp_path, capsys, name, value, status):
    text = re.sub(rf"^figure {name} \S+$", f"figure {name} {value}", (CASES / "timing_tt.txt").read_text(), flags=re.M)
    (tmp_path / "timing.txt").write_text(text)
    assert block.main(["timing", str(tmp_path / "timing.txt"), "--corner", "tt"]) == status
    assert (f"block: FAIL tt {name} is {value}" in capsys.readouterr().out) == bool(status)


def test_slack_that_is_no_number_fails(tmp_path, capsys):
    text = (CASES / "timing_tt.txt").read_text().replace("max_slew_slack_ns 1.379", "max_slew_slack_ns nan-ish")
    (tmp_path / "timing.txt").write_text(text)
    assert block.main(["timing", str(tmp_path / "timing.txt"), "--corner", "tt"]) == 1
    assert "max_slew_slack_ns is not a number" in capsys.readouterr().out


def test_tables_hold_every_figure(case, capsys):
    out = case / "figures.rst"
    status = block.main(["tables", "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                         "--route-metrics", str(case / "route.json"), "--ties", str(TIES), "--lef", *LEFS, "--final-metrics", str(case / "final.json"),
                         "--timing", f"tt={case / 'timing_tt.txt'}", "--run", "a test", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    print(text)
    assert "100.00 um x 20.00 um" in text
    assert "2 HvSite rows of 200 sites, 96.00 um long" in text
    assert "25.0%" in text
    assert re.search(r"^inv_1 +2 +2$", text, flags=re.M)
    assert re.search(r"^NWell ties +3, tap 3$", text, flags=re.M)
    assert re.search(r"^Largest substrate tie gap in a row +38.00 um$", text, flags=re.M)
    assert re.search(r"^tt +4.209 ns +3.791 ns +4.917 ns +1.379 ns +0.1247 pF +a to y$", text, flags=re.M)


def write_tables(case, capsys):
    out = case / "figures.rst"
    status = block.main(["tables", "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                         "--route-metrics", str(case / "route.json"), "--ties", str(TIES), "--lef", *LEFS,
                         "--final-metrics", str(case / "final.json"), "--timing", f"tt={case / 'timing_tt.txt'}",
                         "--run", "a test", "--out", str(out)])
    print(capsys.readouterr().out)
    assert status == 0
    text = out.read_text()
    print(text)
    return text


@pytest.mark.parametrize("first, second", [(30000, 40000), (40000, 30000)])
def test_tables_give_the_largest_tap_gap_of_all_rows(case, capsys, first, second):
    edit(case / "routed.def", "( 38960 0 )", f"( {960 + first} 0 )")
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS",
         f"    - TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( {10080 + second} 7560 ) FS ;\nEND COMPONENTS")
    text = write_tables(case, capsys)
    for name in ("NWell", "substrate"):
        assert re.search(rf"^Largest {name} tie gap in a row +40.00 um$", text, flags=re.M)


def test_tables_give_the_size_of_a_die_off_the_origin(case, capsys):
    edit(case / "routed.def", "DIEAREA ( 0 0 ) ( 100000 20000 )", "DIEAREA ( -2000 -1000 ) ( 98000 19000 )")
    text = write_tables(case, capsys)
    assert re.search(r"^Die +100.00 um x 20.00 um$", text, flags=re.M)


def test_tables_without_a_metric_fail(case, capsys):
    (case / "final.json").write_text('{"finish__design__core__area": 756.0}')
    status = block.main(["tables", "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                         "--route-metrics", str(case / "route.json"), "--ties", str(TIES), "--lef", *LEFS, "--final-metrics", str(case / "final.json"),
                         "--timing", f"tt={case / 'timing_tt.txt'}", "--run", "a test",
                         "--out", str(case / "figures.rst")])
    assert status == 1
    assert "no finish__design__instance__utilization" in capsys.readouterr().out


# Command lines

CHECK_FLAGS = ["--source", "--routed", "--route-metrics", "--ties", "--lef"]
TABLE_FLAGS = ["--final-metrics", "--timing", "--run", "--out"]


def command_line(case, command):
    if command == "timing":
        return ["timing", str(case / "timing_tt.txt"), "--corner", "tt"]
    arguments = [command, "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                 "--route-metrics", str(case / "route.json"), "--ties", str(TIES), "--lef", *LEFS]
    if command == "tables":
        arguments += ["--final-metrics", str(case / "final.json"), "--timing", f"tt={case / 'timing_tt.txt'}",
                      "--run", "a test", "--out", str(case / "figures.rst")]
    return arguments


@pytest.mark.parametrize("command", ["check", "tables", "timing"])
def test_whole_command_line_passes(case, capsys, command):
    assert block.main(command_line(case, command)) == 0


# Leave out each required flag with its values, and the command itself
@pytest.mark.parametrize("command, flag", [("check", flag) for flag in CHECK_FLAGS]
                         + [("tables", flag) for flag in CHECK_FLAGS + TABLE_FLAGS]
                         + [("timing", "--corner"), (None, "command")])
def test_each_required_flag_left_out_fails(case, capsys, command, flag):
    arguments = command_line(case, command) if command else []
    if command:
        start = arguments.index(flag)
        end = next((index for index in range(start + 1, len(arguments)) if arguments[index].startswith("--")),
                   len(arguments))
        del arguments[start:end]
    print(f"running block {' '.join(arguments[:1])} without {flag}")
    with pytest.raises(SystemExit) as stop:
        block.main(arguments)
    assert stop.value.code == 2
    assert f"the following arguments are required: {flag}" in capsys.readouterr().err


# The blocks' netlists

@pytest.mark.parametrize("folder, name", [(BLOCK, "hv33_block.v"), (BOOT15, "boot15_block.v")])
def test_committed_netlist_is_the_generator_output(tmp_path, folder, name):
    committed = (folder / name).read_text()
    command = committed.splitlines()[0].removeprefix("// Generated by python3 -m pokick.block_netlist ")
    arguments = command.split(";")[0].split()
    assert arguments[arguments.index("--out") + 1] == f"block/{folder.name}/{name}"
    arguments[arguments.index("--out") + 1] = str(tmp_path / name)
    block_netlist.main(arguments)
    fresh = (tmp_path / name).read_text()
    assert fresh.splitlines()[1:] == committed.splitlines()[1:]


def netlist_stages(path):
    stages = re.findall(r"^\s+(\w+) (\w+) \(\.A\(([^)]+)\), \.Y\(([^)]+)\)\);", path.read_text(), flags=re.M)
    assert len(stages) == len(block.verilog_instances(path))
    return stages


@pytest.mark.parametrize("path, instances, outputs", [(BLOCK / "hv33_block.v", 320, 56),
                                                      (BOOT15 / "boot15_block.v", 200, 35)])
def test_netlist_drives_every_net_once_with_fanouts_of_one_to_four(path, instances, outputs):
    stages = netlist_stages(path)
    assert len(stages) == instances
    drivers = Counter(output for _, _, _, output in stages)
    assert max(drivers.values()) == 1
    loads = Counter(source for _, _, source, _ in stages)
    driven = {output for _, _, _, output in stages}
    assert all(source in driven or source.startswith("a[") for source in loads)
    cell_of = {output: cell for cell, _, _, output in stages}
    seen = {(cell_of[net], count) for net, count in loads.items() if net in cell_of}
    print(f"{path.name}: (cell, fanout) pairs {sorted(seen)}")
    for cell in ("inv_1", "buf_4"):
        for fanout in (1, 2, 3, 4):
            assert (cell, fanout) in seen
    ports = [output for output in driven if output.startswith("y[")]
    assert len(ports) == outputs
    assert not [output for output in driven if output not in loads and not output.startswith("y[")]


def test_boot15_netlist_uses_every_logic_cell_with_drivers_on_the_trunks():
    stages = netlist_stages(BOOT15 / "boot15_block.v")
    cells = Counter(cell for cell, _, _, _ in stages)
    print(f"boot15_block.v: {dict(cells)}")
    assert set(cells) == {"inv_1", "buf_4", "bsdrv_4"}
    assert 8 <= cells["bsdrv_4"] <= 12
    drivers = [name for cell, name, _, _ in stages if cell == "bsdrv_4"]
    assert all(re.fullmatch(r"lane\d+_trunk\d+", name) for name in drivers)
    loads = Counter(source for _, _, source, _ in stages)
    fanouts = {loads[output] for cell, _, _, output in stages if cell == "bsdrv_4" and output in loads}
    print(f"boot15_block.v: bsdrv_4 fanouts {sorted(fanouts)}")
    assert len(fanouts) > 1


def test_netlist_generator_refuses_a_driver_without_stages(tmp_path):
    with pytest.raises(SystemExit, match="together"):
        block_netlist.main(["--driver", "bsdrv_4", "--out", str(tmp_path / "block.v")])
    with pytest.raises(SystemExit, match="outside a trunk"):
        block_netlist.main(["--driver", "bsdrv_4", "--driver-stages", "16", "--out", str(tmp_path / "block.v")])


# The blocks' flow settings

def test_tracks_follow_the_technology_lef():
    lef = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
    pitches = {}
    for layer in re.split(r"^LAYER ", lef.read_text(), flags=re.M)[1:]:
        pitch = re.search(r"^\s+PITCH\s+([\d.]+)", layer, flags=re.M)
        if pitch:
            pitches[layer.split()[0]] = pitch.group(1)
    tracks = re.findall(r"^make_tracks (\w+) -x_offset \S+ -x_pitch (\S+) -y_offset \S+ -y_pitch (\S+)",
                        (COMMON / "make_tracks.tcl").read_text(), flags=re.M)
    assert len(tracks) == 7
    for layer, x_pitch, y_pitch in tracks:
        assert float(x_pitch) == float(y_pitch) == float(pitches[layer]), layer
    assert dict((layer, float(x)) for layer, x, _ in tracks)["Metal1"] == 0.42


def test_follow_pins_are_as_wide_as_the_rails():
    rail = re.search(r"PIN VSS.*?RECT 0.000 (-?[\d.]+) 1.920 ([\d.]+) ;", (ROOT / "lef/inv_1.lef").read_text(), flags=re.S)
    width = float(rail.group(2)) - float(rail.group(1))
    followpins = re.search(r"-layer \{Metal1\} -width \{([\d.]+)\} -followpins", (COMMON / "pdn.tcl").read_text())
    assert float(followpins.group(1)) == pytest.approx(width) == pytest.approx(0.28)


def test_tap_distance_keeps_ties_within_38_um():
    distance = float(re.search(r"tapcell -distance ([\d.]+)", (COMMON / "tapcell.tcl").read_text()).group(1))
    assert distance < 19.2
    assert "-endcap_master fill_2" in (COMMON / "tapcell.tcl").read_text()


def test_each_block_takes_its_own_tap_script():
    assert re.search(r"^BLOCK_TAPCELL = \$\(COMMON_HOME\)/tapcell.tcl$", (BLOCK / "config.mk").read_text(), flags=re.M)
    assert re.search(r"^BLOCK_TAPCELL = \$\(BLOCK_HOME\)/tapcell.tcl$", (BOOT15 / "config.mk").read_text(), flags=re.M)
    script = (BOOT15 / "tapcell.tcl").read_text()
    assert "source [file join [file dirname [info script]] .. common tapcell.tcl]" in script
    assert script.index("common tapcell.tcl") < script.index("setLocation")


def test_flow_settings_keep_instances_and_name_buf_4():
    config = (COMMON / "config.mk").read_text()
    assert re.search(r"^override export MIN_BUF_CELL_AND_PORTS = buf_4 A Y$", config, flags=re.M)
    assert re.search(r"^override export ABC_DRIVER_CELL = buf_4$", config, flags=re.M)
    assert re.search(r"^export PRE_FLOORPLAN_TCL = \$\(COMMON_HOME\)/dont_touch.tcl$", config, flags=re.M)
    assert re.search(r"^override export DONT_USE_CELLS = \$\(BLOCK_DONT_USE\)$", config, flags=re.M)
    skip = re.search(r"((?:^#.*\n)+)^export SKIP_REPAIR_TIE_FANOUT = 1$", config, flags=re.M)
    assert skip and "tiehi" in skip.group(1)
    hook = (COMMON / "dont_touch.tcl").read_text()
    assert hook.index("global_connect") < hook.index("set_dont_touch [get_cells *]")
    for folder in (BLOCK, BOOT15):
        assert re.search(r"^include \$\(BLOCK_HOME\)/\.\./common/config.mk$", (folder / "config.mk").read_text(), flags=re.M)


def test_boot15_keeps_its_driver_out_of_the_flows_buffering():
    config = (BOOT15 / "config.mk").read_text()
    assert re.search(r"^BLOCK_DONT_USE := bsdrv_4$", config, flags=re.M)
    assert re.search(r"^BLOCK_LIBERTY := lib/boot15_tt.lib$", config, flags=re.M)
    assert not re.search(r"^BLOCK_DONT_USE :=[ \t]*\S", (BLOCK / "config.mk").read_text(), flags=re.M)


# Liberty limits

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_limits_are_the_top_of_each_table(corner):
    text = (ROOT / f"lib/hv33_{corner}.lib").read_text()
    for cell in re.split(r"\n  cell \(", text)[1:]:
        name = cell.split(")")[0]
        tables = re.findall(r'index_1 \("([^"]+)"\);\s+index_2 \("([^"]+)"\);', cell)
        if not tables:
            continue
        slews = {float(index_1.split(",")[-1]) for index_1, _ in tables}
        loads = {float(index_2.split(",")[-1]) for _, index_2 in tables}
        assert len(slews) == len(loads) == 1, name
        assert [float(value) for value in re.findall(r"max_transition : ([\d.]+);", cell)] == [slews.pop()], name
        assert [float(value) for value in re.findall(r"max_capacitance : ([\d.]+);", cell)] == [loads.pop()], name


# Figures of the last block runs against hand calculations

RUNS = {"hv33": ("tt", "ss"), "boot15": ("tt", "ss", "ff")}
RUN_CORNERS = [(name, corner) for name, corners in RUNS.items() for corner in corners]


def run_folder(name):
    return ROOT / f"build/block/{name}"


def results(name):
    return run_folder(name) / f"results/ihp-sg13g2/{name}/base"


def logs(name):
    return run_folder(name) / f"logs/ihp-sg13g2/{name}/base"


def built(path):
    assert path.is_file(), f"{path} is missing; run make block first"
    return path


def path_stages(report):
    """Return (cell, edge, input slew, load, delay) of each stage of the first max path."""
    text = built(report).read_text()
    path = text[text.index("Path Type: max"):text.index("data arrival time")]
    stages = []
    slew = None
    for line in path.splitlines():
        pin = re.match(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ [v^] \S+/A \((\w+)\)$", line)
        if pin:
            slew = float(pin.group(1))
        out = re.match(r"^\s+\d+\s+([\d.]+)\s+[\d.]+\s+([\d.]+)\s+[\d.]+ ([v^]) \S+/Y \((\w+)\)$", line)
        if out:
            stages.append((out.group(4), out.group(3), slew, float(out.group(1)), float(out.group(2))))
    return stages


# Catch a factor of 2 on each stage. A swap of rise and fall would move no inv_1 or buf_4
# stage by more than 13%, because their rise and fall delays lie that close together.
@pytest.mark.parametrize("name, corner", RUN_CORNERS)
def test_worst_path_matches_liberty_lookups(name, corner):
    from pokick import compare, liberty

    library = liberty.read(ROOT / f"lib/{name}_{corner}.lib")
    stages = path_stages(run_folder(name) / f"timing_{corner}.txt")
    assert len(stages) >= 16
    reported = expected = 0.0
    for cell, edge, slew, load, delay in stages:
        timing = library.one("cell", cell).one("pin", "Y").one("timing")
        table = liberty.read_table(timing.one("cell_rise" if edge == "^" else "cell_fall"))
        looked_up = compare.interpolate(table, slew, load)
        reported += delay
        expected += looked_up
        assert delay == pytest.approx(looked_up, rel=0.05, abs=0.002), (cell, edge, slew, load)
    cells = Counter(cell for cell, _, _, _, _ in stages)
    print(f"{name} {corner}: {len(stages)} stages {dict(cells)}, {reported:.3f} ns reported, "
          f"{expected:.3f} ns from the tables")
    assert reported == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", RUNS)
def test_utilisation_matches_cell_areas(name):
    from pokick import liberty

    library = liberty.read(ROOT / f"lib/{name}_tt.lib")
    layout = block.read_def(built(results(name) / "6_final.def"))
    row_area = sum(row.sites * row.step / layout.units * 7.56 for row in layout.rows)
    counted = Counter(component.cell for component in layout.components
                      if not component.name.startswith("PHY_EDGE") and not component.cell.startswith("fill"))
    cells = sum(count * float(library.one("cell", cell).attribute("area")) for cell, count in counted.items())
    metrics = json.loads(built(logs(name) / "6_report.json").read_text())
    print(f"{name} utilisation: {cells:.0f} um2 of cells in {row_area:.0f} um2 of rows")
    assert row_area == pytest.approx(metrics["finish__design__core__area"], rel=0.001)
    assert cells / row_area == pytest.approx(metrics["finish__design__instance__utilization"], rel=0.001)


@pytest.mark.parametrize("name", RUNS)
def test_wire_length_matches_the_routed_segments(name):
    text = built(results(name) / "6_final.def").read_text()
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, flags=re.S | re.M).group(1)
    total = 0
    for statement in nets.split(";"):
        for segment in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
            previous = None
            for x, y in re.findall(r"\( (\S+) (\S+)(?: \S+)? \)", segment):
                point = (previous[0] if x == "*" else int(x), previous[1] if y == "*" else int(y)) if previous \
                    else (int(x), int(y))
                if previous:
                    total += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                previous = point
    metrics = json.loads(built(logs(name) / "5_2_route.json").read_text())
    print(f"{name} wire length: {total / 1000:.0f} um from the DEF, {metrics['detailedroute__route__wirelength']} um reported")
    assert total / 1000 == pytest.approx(metrics["detailedroute__route__wirelength"], rel=0.01)


def test_every_driver_of_the_boot15_block_stands_between_taps():
    layout = block.read_def(built(results("boot15") / "6_final.def"))
    block.place_in_rows(layout, "boot15", block.read_macro_widths(LEFS))
    ties = block.read_ties(TIES)
    drivers = 0
    for row in layout.rows:
        for left, driver, right in zip(row.cells, row.cells[1:], row.cells[2:]):
            if driver.cell != "bsdrv_4":
                continue
            drivers += 1
            assert left.cell == right.cell == "tap", (row.name, driver.name)
            assert driver.x == left.x + round(ties["tap"].width * layout.units), driver.name
            assert right.x == driver.x + round(ties["bsdrv_4"].width * layout.units), driver.name
    rows = {component.y for component in layout.components if component.cell == "bsdrv_4"}
    print(f"boot15: {drivers} drivers in {len(rows)} rows of {len(layout.rows)}")
    assert drivers == 10 and len(rows) == 10
